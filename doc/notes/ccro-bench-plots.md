# CCRO testbench: vectors across transient runs

## What was seen
The first run of the ccro testbench swept the bands correctly, but the start and injection sections lost their loop counters and earlier measurements, and wrdata refused to write with a single scale.

## Cause
Every tran opens a new plot. A vector first made while a transient plot is current lives in that plot and is gone after the next tran, and a name that also exists as a node (pat) or in the const plot resolves to that other vector.

## Fix
Counters and saved results are made in the const plot before the first tran of each section, results are copied into const vectors right after their run, and the files are written from new plots with names that match no node and no const vector.
