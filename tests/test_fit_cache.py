import json

import pytest

from rajtxclock.model import fit


@pytest.fixture
def corner_env(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(".subckt ccro a b\n.ends\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(fit, "CACHE", tmp_path / "cache")
    calls = []

    def blocks(corner):
        calls.append(corner.folder)
        return {"band_600": 6 + len(calls), "report": {"fit_cpu_s": 1.0}}
    monkeypatch.setattr(fit, "fit_blocks", blocks)
    return tmp_path, header, netlist, calls


def test_second_fit_of_the_same_corner_is_kept(corner_env):
    tmp_path, _, _, calls = corner_env
    first = fit.fit_at_corner(tmp_path / "loop")
    second = fit.fit_at_corner(tmp_path / "model")
    assert len(calls) == 1
    assert first["report"]["fit_kept"] == 0 and second["report"]["fit_kept"] == 1
    assert second["band_600"] == first["band_600"] == 7
    assert second["report"]["fit_folder"] == str((tmp_path / "loop").resolve())


def test_comment_lines_alone_keep_the_fit(corner_env):
    tmp_path, header, netlist, calls = corner_env
    fit.fit_at_corner(tmp_path / "loop")
    header.write_text("* tt, another bench\n.temp 27\n")
    netlist.write_text("* The cells of bench model\n.subckt ccro a b\n.ends\n")
    fit.fit_at_corner(tmp_path / "model")
    assert len(calls) == 1


@pytest.mark.parametrize("change", ["netlist", "header", "corner"])
def test_any_change_fits_again(corner_env, monkeypatch, change):
    tmp_path, header, netlist, calls = corner_env
    fit.fit_at_corner(tmp_path / "loop")
    if change == "netlist":
        netlist.write_text(".subckt ccro a b c\n.ends\n")
    elif change == "header":
        header.write_text("* tt\n.temp 28\n")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    again = fit.fit_at_corner(tmp_path / "model")
    assert len(calls) == 2 and again["report"]["fit_kept"] == 0 and again["band_600"] == 8


def test_failed_fit_keeps_nothing(corner_env, monkeypatch):
    tmp_path, _, _, calls = corner_env

    def broken(corner):
        raise RuntimeError("ngspice failed")
    monkeypatch.setattr(fit, "fit_blocks", broken)
    with pytest.raises(RuntimeError):
        fit.fit_at_corner(tmp_path / "loop")
    assert not list((tmp_path / "cache").glob("*.json"))


def test_garbled_kept_fit_fails(corner_env):
    tmp_path, _, _, _ = corner_env
    fit.fit_at_corner(tmp_path / "loop")
    kept, = (tmp_path / "cache").glob("*.json")
    kept.write_text("{\"band_600\": ")
    with pytest.raises(json.JSONDecodeError):
        fit.fit_at_corner(tmp_path / "model")


def test_missing_netlist_fails(corner_env, monkeypatch):
    tmp_path, _, netlist, _ = corner_env
    netlist.unlink()
    with pytest.raises(ValueError, match="does not exist"):
        fit.fit_at_corner(tmp_path / "loop")
