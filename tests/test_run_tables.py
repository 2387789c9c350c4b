# ======================================================================
# test_run_tables.py : performance and flow tables of a sign-off run
# ======================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "tools"))

import run_tables  # noqa: E402

PLL_LOG = """\
# calibrated loop, passives at this corner R = 2000 Ohm, C1 = 8.8e-11 F, C2 = 2.9e-12 F (R x 1 and C x 1 of nominal); gain target 1.648e+04 A Hz/V with a {tap} mV tap step and a 5.250 uA code step (5.25 MHz at 2.0 kOhm; 1.648e+04 A Hz/V at the nominal steps), which T = 643 aims at as 1.57e+04 A Hz/V with a 5 uA unit
# gain spread over N = 16 to 28: -1.2 to +6.9%
# worst phase margin 62.17 deg at N = 16, R x 1.2, C x 1.2 of nominal
#   ring       1.1138 ps rms,  69.6% of the variance
#   pump       0.6118 ps rms,  21.0% of the variance
#   bias       0.0100 ps rms,   0.0% of the variance
#   resistor   0.4000 ps rms,   9.0% of the variance
#   reference  0.0885 ps rms,   0.4% of the variance
bw_mhz = 4.1719
bw_mhz = 6.1084
pm_deg = 62.1671
bw_all_mhz = 5.0196
bw_all_mhz = 5.4071
jitter_ps = 1.3352
# pfd_on_time_ps 61.41
"""

LOOP_LOG = """\
# ring gain at the N = 16 lock point (tt, band 3, preset 2 (0.2995 V), pump code 1): core 5.700 GHz/V over +-10 mV, taps-only curve 5.760 GHz/V, -1.042%; finished curve 5.760 GHz/V
# ring gain at the N = 28 lock point (tt, band 5, preset 5 (0.4495 V), pump code 8): core 5.420 GHz/V over +-10 mV, taps-only curve 5.486 GHz/V, -1.203%; finished curve 5.450 GHz/V
ring_gain_err_pct = 1.203
power_mw = 1.6621
power_ring_mw = 1.4446
power_buffer_mw = 0.0913
power_divider_mw = 0.0359
power_pump_mw = 0.0904
clkout_duty_pct = 48.038
clkout_rise_ps = 24.646
clkout_fall_ps = 19.773
"""

FLOW_LOG = """\
flow wall time 818 s on two threads
slow corner: setup slack 0.2038 ns, hold slack 0.0640 ns
fast corner: setup slack 0.6030 ns, hold slack 0.0175 ns
controller: 7235 cells, 791.8 um2 of cells
setup_slack_ns = 0.2038
hold_slack_ns = 0.0175
route_violations = 0
route_zero_pass = 3
"""


def range_record(temp, others, room):
    rows = []
    for n in range(16, 29):
        ends = [{"temp": other, "side": "hot" if other > temp else "cold", "low_hz": 3.417e9,
                 "high_hz": 4.742e9, "room_pct": room if n == 19 else 5.0} for other in others]
        own = {"temp": temp, "low_hz": 3.5e9, "high_hz": 4.8e9}
        rows.append({"n": n, "band": 3 + (n - 16) // 5, "vlock": 0.4408, "target_hz": n * 250e6, "temps": ends,
                     "own": own})
    return json.dumps({"corner_temp": temp, "drift_margin_pct": room, "rows": rows})


def drift_loop_record(temp, others):
    rows = []
    for n in range(16, 29):
        for other in others:
            locked = n != 19
            rows.append({"n": n, "band": 3 + (n - 16) // 5, "pump_code": 2, "own_temp": temp, "other_temp": other,
                         "vlock_own": 0.4408, "kvco_own": 7.1e9, "icp_own": 52.5e-6, "room_pct": 5.0 if locked else -0.2,
                         "locked": locked, "vlock_drifted": 0.4012 if locked else None,
                         "kvco_drifted": 12.3e9 if locked else None, "icp_other": 49.5e-6 if locked else None,
                         "bw_min": 6.41e6 if locked else None, "bw_max": 9.38e6 if locked else None,
                         "pm_worst": 53.2 if locked else None})
    return json.dumps({"corner_temp": temp, "rows": rows})


def crossing_record(locked):
    record = json.loads(drift_loop_record(-40.0, [125.0]))
    record["filter"] = {"r": 2.4e3, "c1": 105.6e-12, "c2": 3.48e-12, "r_scale": 1.2, "c_scale": 1.2}
    for row in record["rows"]:
        row["bw_own"] = 3.627e6
        if row["n"] == 28 and not locked:
            row.update(locked=False, vlock_drifted=None, kvco_drifted=None, icp_other=None, bw_own=None)
    return json.dumps(record)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def spec(tmp_path):
    rows = ["row,where,value,unit,netlist"]
    for corner, tap in (("tt", "48.81"), ("ss", "57.86"), ("ff", "39.94")):
        write(tmp_path / "pll" / corner / "command.log", PLL_LOG.format(tap=tap))
        wire2 = "\n".join(line for line in PLL_LOG.format(tap=tap).splitlines() if "ps rms" not in line
                           and not line.startswith("jitter_ps"))
        write(tmp_path / "pll" / f"{corner}_wire_scale_2.0" / "command.log", wire2 + "\n")
        write(tmp_path / "loop" / corner / "command.log", LOOP_LOG)
        if corner == "tt":
            write(tmp_path / "loop" / f"{corner}_wire_scale_2.0" / "command.log", LOOP_LOG.replace("48.038", "47.763"))
        write(tmp_path / "osc" / corner / "run.log", "ring_power_mw = 1.454\n")
        rows += [f"power,{corner},1.653,mW,schematic", f"loop_bandwidth,{corner},4.17,MHz,schematic",
                 f"loop_bandwidth,{corner},6.11,MHz,schematic"]
    write(tmp_path / "values.csv", "\n".join(rows) + "\n")
    write(tmp_path / "range" / "tt" / "range_table.json", range_record(25.0, [-40.0, 125.0], -0.179))
    write(tmp_path / "range" / "ss" / "range_table.json", range_record(125.0, [-40.0], -2.826))
    write(tmp_path / "range" / "ff" / "range_table.json", range_record(-40.0, [125.0], -9.547))
    for corner, temp, others in (("tt", 25.0, [-40.0, 125.0]), ("ss", 125.0, [-40.0]), ("ff", -40.0, [125.0])):
        write(tmp_path / "range" / corner / "drift_loop.json", drift_loop_record(temp, others))
    write(tmp_path / "range" / "ff_cap_scale_1.2_res_scale_1.2" / "drift_loop.json", crossing_record(True))
    write(tmp_path / "flow" / "tt" / "command.log", FLOW_LOG)
    write(tmp_path / "flow" / "tt" / "orfs" / "logs" / "asap7" / "pll_controller" / "base" / "5_2_route.log",
          "Number of violations = 1267\nNumber of violations = 139\nNumber of violations = 78\n"
          "Number of violations = 0\n")
    return tmp_path


def test_tables_carry_the_run_and_its_figures(spec, tmp_path):
    performance, flow, clock = tmp_path / "performance.rst", tmp_path / "flow.rst", tmp_path / "clock.rst"
    drift = tmp_path / "range.rst"
    assert run_tables.main([str(spec), "--run", "the run of commit abc1234", "--performance", str(performance),
                            "--flow", str(flow), "--clock", str(clock), "--range", str(drift)]) == 0
    text = performance.read_text()
    assert "the run of commit abc1234" in text and "Generated by doc/tools/run_tables.py" in text
    assert "1.454 mW" in text and "1.653 mW" in text
    assert "1.114 ps" in text and "1.335 ps" in text
    assert "-1.2 to +6.9%" in text and "4.17 to 6.11 MHz" in text and "62.2 deg at N = 16" in text
    assert "N = 16: -1.04%, N = 28: -1.20%" in text and "1.20%" in text
    text = clock.read_text()
    assert "the run of commit abc1234" in text and "Generated by doc/tools/run_tables.py" in text
    assert "48.0%" in text and "47.8%" in text and "24.6 ps" in text and "19.8 ps" in text
    assert "1.445 mW" in text and "0.036 mW" in text and "1.662 mW" in text and "61.4 ps" in text
    text = flow.read_text()
    assert "0.2038 ns" in text and "0.0175 ns" in text
    assert "0 violations after 4 passes (1267, 139, 78, 0 after each)" in text and "7,235" in text
    assert "first clean after pass 3" in text
    text = drift.read_text()
    assert "the run of commit abc1234" in text and "Generated by doc/tools/run_tables.py" in text
    # the room table, the held ranges and the drifted loop
    assert text.count("   * - tt") == 26 + 13 + 26 and text.count("   * - ss") == 13 + 13 + 13
    assert "0.4408 V to 0.4012 V" in text and "7.10 GHz/V to 12.30 GHz/V" in text and "52.5 uA to 49.5 uA" in text
    assert "6.41 to 9.38 MHz" in text and "53.2 deg" in text and "125 C to -40 C" in text
    assert text.count("0.4408 V to outside the window") == 4 and text.count("     - no lock") == 8
    assert text.count("   * - ff") == 13 + 13 + 13
    # 4.0 GHz (N = 16) lies inside 3.5 to 4.8 GHz at the corner's own
    # temperature and inside 3.417 to 4.742 GHz at the other end, 4.75 GHz
    # (N = 19) is lost at 125 C, and 5.0 GHz (N = 20) is never reached
    assert "     - -40 C\n     - 125 C\n     - yes" in text and "not reached" in text
    assert "3.417 to 4.742 GHz" in text and "-0.18%" in text and "-9.55% at ff (calibrated at -40 C)" in text


def test_a_flow_that_never_settles_says_so(spec):
    log = spec / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("route_zero_pass = 3", "# no route_zero_pass: the count never reaches 0"))
    assert "never reached zero violations" in run_tables.flow(spec, "a run")


def test_a_flow_without_its_settled_pass_is_refused(spec):
    log = spec / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("route_zero_pass = 3\n", ""))
    with pytest.raises(run_tables.TableError, match="neither route_zero_pass"):
        run_tables.flow(spec, "a run")


def test_a_range_record_short_of_an_n_is_refused(spec):
    path = spec / "range" / "ss" / "range_table.json"
    record = json.loads(path.read_text())
    record["rows"] = record["rows"][1:]
    path.write_text(json.dumps(record))
    with pytest.raises(run_tables.TableError, match="does not hold N = 16 to 28"):
        run_tables.range_table(spec, "a run")


def test_a_range_record_without_its_margin_is_refused(spec):
    path = spec / "range" / "ff" / "range_table.json"
    record = json.loads(path.read_text())
    del record["drift_margin_pct"]
    path.write_text(json.dumps(record))
    with pytest.raises(run_tables.TableError, match="not a readable range record"):
        run_tables.range_table(spec, "a run")


def test_a_missing_jitter_source_is_refused(spec, tmp_path):
    log = spec / "pll" / "ss" / "command.log"
    log.write_text(log.read_text().replace("#   pump ", "#   pmp "))
    with pytest.raises(run_tables.TableError, match="ss/command.log: no pump jitter"):
        run_tables.performance(spec, "a run")


def test_a_loop_bench_without_ring_gain_is_refused(spec):
    (spec / "loop" / "ff" / "command.log").write_text("ring_gain_err_pct = 1.0\n")
    with pytest.raises(run_tables.TableError, match="no ring gain reading"):
        run_tables.performance(spec, "a run")


def test_a_flow_without_router_passes_is_refused(spec):
    (spec / "flow" / "tt" / "orfs" / "logs" / "asap7" / "pll_controller" / "base" / "5_2_route.log").write_text("")
    with pytest.raises(run_tables.TableError, match="no violation count"):
        run_tables.flow(spec, "a run")


def test_a_missing_run_folder_exits_non_zero(tmp_path, capsys):
    assert run_tables.main([str(tmp_path / "absent"), "--run", "x", "--performance", str(tmp_path / "a"),
                            "--flow", str(tmp_path / "b")]) == 1
    assert "run_tables.py:" in capsys.readouterr().err


def test_a_loop_bench_without_block_power_is_refused(spec):
    log = spec / "loop" / "tt_wire_scale_2.0" / "command.log"
    log.write_text(log.read_text().replace("power_divider_mw", "power_div_mw"))
    with pytest.raises(run_tables.TableError, match="no power_divider_mw"):
        run_tables.clock(spec, "a run")


def test_a_missing_drifted_loop_record_is_refused(spec):
    (spec / "range" / "ss" / "drift_loop.json").unlink()
    with pytest.raises(run_tables.TableError, match="drift_loop.json"):
        run_tables.range_table(spec, "a run")


def test_a_drifted_loop_record_short_of_an_n_is_refused(spec):
    path = spec / "range" / "ff" / "drift_loop.json"
    record = json.loads(path.read_text())
    record["rows"] = [row for row in record["rows"] if row["n"] != 28]
    path.write_text(json.dumps(record))
    with pytest.raises(run_tables.TableError, match="do not hold N = 16 to 28"):
        run_tables.range_table(spec, "a run")


def test_a_range_record_without_its_own_ends_is_refused(spec):
    path = spec / "range" / "tt" / "range_table.json"
    record = json.loads(path.read_text())
    del record["rows"][3]["own"]
    path.write_text(json.dumps(record))
    with pytest.raises(run_tables.TableError, match="no held range"):
        run_tables.range_table(spec, "a run")


def test_the_fast_die_with_high_passives_gets_its_sentence(spec):
    text = run_tables.range_table(spec, "a run")
    assert ("the calibration at -40 C puts N = 28 in band 5 at pump code 2, locked at 0.4408 V with a ring gain of"
            " 7.10 GHz/V") in text
    assert ("the lock point moves to 0.4012 V, where the ring's gain is 12.30 GHz/V and the pump gives 49.5 uA, and"
            " the unity-gain frequency at the die's own passives is 3.63 MHz") in text
    path = spec / "range" / "ff_cap_scale_1.2_res_scale_1.2" / "drift_loop.json"
    path.write_text(crossing_record(False))
    text = run_tables.range_table(spec, "a run")
    assert "the loop has no lock point there and drift_bandwidth_fast_high_passives fails" in text


def test_a_crossing_record_of_another_die_or_none_is_refused(spec):
    path = spec / "range" / "ff_cap_scale_1.2_res_scale_1.2" / "drift_loop.json"
    record = json.loads(path.read_text())
    record["filter"]["r_scale"] = 0.8
    path.write_text(json.dumps(record))
    with pytest.raises(run_tables.TableError, match="not a die with every passive 1.2 times nominal"):
        run_tables.range_table(spec, "a run")
    path.unlink()
    with pytest.raises(run_tables.TableError, match="ff_cap_scale_1.2_res_scale_1.2"):
        run_tables.range_table(spec, "a run")
