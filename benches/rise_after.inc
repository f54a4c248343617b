* RISES BEFORE THE START
* meas with td= times a rise that falls between the first two points after td from the next two points. The rises
* whose lower bracketing point lies before edge_start are therefore counted here, and meas counts from the run's start.
let edge_points = length(time)
let edge_high = edge_wave ge edge_level
let edge_early = time lt edge_start
let edge_before = mean(edge_high[1,edge_points-1]*(1 - edge_high[0,edge_points-2])*edge_early[0,edge_points-2])*(edge_points - 1)
let edge_number = floor(edge_before + 0.5) + edge_which
set edge_number = "$&edge_number"

* RISE AFTER THE START
* A rise that the run does not reach leaves edge_time at 0 rather than at an earlier rise. meas takes edge_level as
* printed to seven digits, so a level with more digits could be counted and measured at different values.
let edge_time = 0
meas tran edge_time when edge_wave=edge_level rise=$edge_number
