"""Bitcell bench against noise sources and transient writes"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


second = load(ROOT / "studies" / "bitcell_check" / "second.py", "bitcell_second")

CELL = """.SUBCKT tile_bitcell bla bla_b blb_b blb wla wlb vdd vss
XPU1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 m=1
XPU2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 m=1
XPD1 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1
XPD2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1
.ends
.SUBCKT bitcell_tile_small bla_0 bla_b_0 blb_b_0 blb_0 wla_0 wlb_0 vdd vss
Xcell_r0_c0 bla_0 bla_b_0 blb_b_0 blb_0 wla_0 wlb_0 vdd vss tile_bitcell
Xcell_r0_c1 bla_0 bla_b_0 blb_b_0 blb_0 wla_0 wlb_0 vdd vss tile_bitcell
.ends
"""


@pytest.fixture(scope="module")
def checked(schematics, tmp_path_factory):
    print("running the bench, the noise sources and the writes on the schematic at tt")
    return second.check(tmp_path_factory.mktemp("bitcell_check"), schematics)


def test_noise_and_writes_agree_with_the_bench(checked):
    figures = checked["figures"]
    print(f"read margin {figures['read_snm_mv']:.2f} mV, lobes {figures['lobes_mv']}, "
          f"write margin {figures['write_margin_mv']:.2f} mV")
    assert figures["read_snm_mv"] == pytest.approx(min(figures["lobes_mv"].values()), abs=1e-3)
    assert figures["write_margin_mv"] == pytest.approx(min(level for _, _, level in figures["writes_mv"]), abs=1e-3)
    assert len(checked["results"]) == 12
    for kind, stored, port_b, level, held, expected in checked["results"]:
        print(f"{kind} at {level * 1e3:.2f} mV, stored {stored}, port {port_b}: held {held}")
        assert held == expected


def test_read_margin_twice_as_large_would_be_caught(checked, schematics, tmp_path):
    # A bench reading twice the margin would expect the cell to hold this noise, and it flips
    width = checked["figures"]["lobes_mv"][1] * 1e-3
    noisy = tmp_path / "noisy.spice"
    noisy.write_text(second.noisy_netlist((schematics / f"{second.TILE}.spice").read_text()))
    assert not second.holds_under_noise(tmp_path, noisy, 1, 2 * width - second.NOISE_STEP, 1.8, 27, "tt")


def test_write_margin_half_as_large_would_be_caught(checked, schematics, tmp_path):
    # A bench reading half the margin would expect the cell to hold here, and it flips
    port_b, stored, level_mv = checked["figures"]["writes_mv"][0]
    netlist = schematics / f"{second.TILE}.spice"
    assert not second.holds_a_write(tmp_path, netlist, port_b, stored, level_mv * 1e-3 / 2 + second.WRITE_STEP,
                                    1.8, 27, "tt")


def test_noise_sources_go_into_one_cell_loop():
    text = second.noisy_netlist(CELL)
    print(text)
    assert "vnoise_one qb_seen qb dc {noise}" in text
    assert "vnoise_two q_seen q dc {-noise}" in text
    assert "XPU1 q qb_seen vdd vdd" in text and "XPD1 q qb_seen vss vss" in text
    assert "XPU2 qb q_seen vdd vdd" in text and "XPD2 qb q_seen vss vss" in text
    assert "Xcell_r0_c0 bla_0 bla_b_0 blb_b_0 blb_0 wla_0 wlb_0 vdd vss tile_bitcell_noisy" in text
    assert "Xcell_r0_c1 bla_0 bla_b_0 blb_b_0 blb_0 wla_0 wlb_0 vdd vss tile_bitcell\n" in text


@pytest.mark.parametrize("text, message", [
    (CELL.replace("tile_bitcell", "tile_cell"), "no bitcell subcircuit"),
    (CELL.replace("XPU1 q qb", "XPU1 q vss"), "expected qb"),
    (CELL.replace("Xcell_r0_c0", "Xcell_r1_c0"), "no instance"),
])
def test_unexpected_netlist_fails(text, message):
    with pytest.raises(second.StudyError, match=message):
        second.noisy_netlist(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert second.main([str(tmp_path / "none"), "--out", str(tmp_path / "run")]) == 1
    assert "FAIL" in capsys.readouterr().out
