#!/usr/bin/env python3
"""Tests of the Liberty characterisation"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
sys.path.insert(0, str(ROOT / "liberty"))

import characterise  # noqa: E402
import constraints  # noqa: E402
import measure  # noqa: E402
import write_liberty  # noqa: E402
from measure import Failure  # noqa: E402

CORNERS = ("ss", "tt", "ff")
WORK = ROOT / "build" / "liberty" / "test"
failures, total = [], []


def check(name, condition):
    print(("ok   " if condition else "FAIL ") + name, flush=True)
    total.append(name)
    if not condition:
        failures.append(name)


def close(value, wanted, tolerance):
    return value is not None and abs(value - wanted) <= tolerance


def body(case):
    """A case without its leading comment lines, written to the work folder."""
    text = "\n".join(line for line in (CASES / case).read_text().splitlines() if not line.startswith("#")) + "\n"
    path = WORK / case
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def fails(action):
    try:
        action()
    except (Failure, constraints.Failure):
        return True
    return False


def waves(case):
    return measure.read_waves(body(case))


# CLK to Q reader

def clk_to_q(lib, load):
    done = subprocess.run([sys.executable, str(ROOT / "liberty" / "clk_to_q.py"), str(lib), str(load)],
                          capture_output=True, text=True)
    try:
        return done.returncode, float(done.stdout.strip())
    except ValueError:
        return done.returncode, None


def test_reader():
    print("clk_to_q.py on tests/cases/liberty", flush=True)
    code, value = clk_to_q(CASES / "clk_to_q_rise_worse.lib", 0.01)
    check("known table answer at a load of the grid (1.5 ns)", code == 0 and close(value, 1.5, 1e-6))
    code, value = clk_to_q(CASES / "clk_to_q_rise_worse.lib", 0.03)
    check("interpolated halfway between 0.01 and 0.05 pF (2.25 ns)", code == 0 and close(value, 2.25, 1e-6))
    code, value = clk_to_q(CASES / "clk_to_q_rise_worse.lib", 0.0055)
    check("interpolated between 0.001 and 0.01 pF (1.25 ns)", code == 0 and close(value, 1.25, 1e-6))
    code, value = clk_to_q(CASES / "clk_to_q_fall_worse.lib", 0.03)
    check("worse cell_fall picked, written before cell_rise (3.0 ns)", code == 0 and close(value, 3.0, 1e-6))
    code, value = clk_to_q(CASES / "clk_to_q_second_pin.lib", 0.01)
    check("worse of two outputs picked (Q1, 2.5 ns)", code == 0 and close(value, 2.5, 1e-6))
    for case, what in (("missing.lib", "missing file"), ("clk_to_q_missing_arc.lib", "missing CLK to Q arc"),
                       ("clk_to_q_missing_fall.lib", "missing cell_fall"), ("clk_to_q_short_row.lib", "short table row"),
                       ("clk_to_q_garbled.lib", "garbled table value"), ("clk_to_q_falling_loads.lib", "falling loads")):
        code, value = clk_to_q(CASES / case, 0.01)
        check(f"{what} fails", code != 0 and value is None)
    code, value = clk_to_q(CASES / "clk_to_q_rise_worse.lib", 0.2)
    check("load beyond the table fails", code != 0 and value is None)


# setup and hold reader

def test_constraints():
    print("constraints.py on tests/cases/liberty", flush=True)
    found = constraints.constraints(CASES / "hold_known.lib")
    check("D0's hold: 0.19 ns rising, 0.25 ns falling (fall larger)",
          close(found["D0"]["hold_rise"], 0.19, 1e-9) and close(found["D0"]["hold_fall"], 0.25, 1e-9))
    check("D1's hold: 0.27 ns rising, -0.02 ns falling (rise larger)",
          close(found["D1"]["hold_rise"], 0.27, 1e-9) and close(found["D1"]["hold_fall"], -0.02, 1e-9))
    check("D1's setup kept apart from its hold: -0.21 ns rising, 0.05 ns falling",
          close(found["D1"]["setup_rise"], -0.21, 1e-9) and close(found["D1"]["setup_fall"], 0.05, 1e-9))
    in_ps = constraints.constraints(CASES / "hold_in_ps.lib")
    check("a view in ps gives the same figures in ns", close(in_ps["D1"]["hold_rise"], 0.27, 1e-9))
    for case, what in (("missing.lib", "a missing file"), ("hold_missing_fall.lib", "a hold without its fall"),
                       ("hold_garbled.lib", "a garbled figure"), ("hold_twice.lib", "a hold arc given twice"),
                       ("hold_none.lib", "a view without setup or hold")):
        check(f"{what} fails", fails(lambda: constraints.constraints(CASES / case)))


def test_data_hold():
    print("the view's hold of D: changes, placement and wrong bits", flush=True)
    view = constraints.constraints(CASES / "hold_known.lib")
    changes = characterise.data_hold_changes(view, 0x0001, 0x0002)
    check("D0 falls at its falling hold (0.25 ns) and D1 rises at its rising hold (0.27 ns)",
          changes == {0: (0.25, 0), 1: (0.27, 1)})
    changes = characterise.data_hold_changes(view, 0x0002, 0x0001)
    check("the other way: D0 rises at 0.19 ns and D1 falls at -0.02 ns", changes == {0: (0.19, 1), 1: (-0.02, 0)})
    check("a bit that keeps its level has no change", characterise.data_hold_changes(view, 0x0003, 0x0003) == {})
    check("a bit without a figure in the view fails",
          fails(lambda: characterise.data_hold_changes(view, 0x0000, 0x0004)))
    columns = waves("placed_known.txt")
    found = characterise.placed(columns, {4: (0.19, 1), 0: (0.25, 0)}, 3e-9, 1.2)
    check("D4 found 0.19 ns and D0 0.25 ns after CLK", close(found[4], 0.19, 1e-4) and close(found[0], 0.25, 1e-4))
    check("a change put at another offset fails",
          fails(lambda: characterise.placed(columns, {4: (0.17, 1), 0: (0.25, 0)}, 3e-9, 1.2)))
    check("a bit that falls where it should rise fails",
          fails(lambda: characterise.placed(waves("placed_swapped.txt"), {4: (0.19, 1), 0: (0.25, 0)}, 3e-9, 1.2)))
    check("a bit 20 ps late fails",
          fails(lambda: characterise.placed(waves("placed_late.txt"), {4: (0.19, 1), 0: (0.25, 0)}, 3e-9, 1.2)))
    check("a missing D fails",
          fails(lambda: characterise.placed(waves("placed_missing.txt"), {4: (0.19, 1), 0: (0.25, 0)}, 3e-9, 1.2)))
    expected = {0: 0x0F0F, 1: 0}
    check("0xFFFF in place of 0x0F0F is 8 wrong bits",
          characterise.wrong_bits(seen(stored_after={0: 0xFFFF, 1: 0}), expected) == 8)
    check("a bit of another row counts as well",
          characterise.wrong_bits(seen(stored_after={0: 0x0F0F, 1: 0x0100}), expected) == 1)
    check("the right words give 0", characterise.wrong_bits(seen(stored_after={0: 0x0F0F, 1: 0}), expected) == 0)
    check("a row without its word fails", fails(lambda: characterise.wrong_bits(seen(stored_after={0: 0x0F0F}), expected)))


# measurements

def test_arcs():
    print("CLK to Q on synthetic waveforms", flush=True)
    found = measure.clock_to_output(waves("arc_clean.txt"), 1.2, 9.5e-9)
    rise, fall = found["rise"], found["fall"]
    check("slowest rise 1.5 ns at bit 12", close(rise["delay_ns"], 1.5, 1e-3) and rise["delay_bit"] == 12)
    check("widest rise 0.18 ns at bit 4", close(rise["transition_ns"], 0.18, 1e-3) and rise["transition_bit"] == 4)
    check("slowest fall 0.9 ns at bit 2", close(fall["delay_ns"], 0.9, 1e-3) and fall["delay_bit"] == 2)
    check("widest fall 0.12 ns at bit 9", close(fall["transition_ns"], 0.12, 1e-3) and fall["transition_bit"] == 9)
    found = measure.clock_to_output(waves("arc_swapped.txt"), 1.2, 9.5e-9)
    rise, fall = found["rise"], found["fall"]
    check("other order: slowest rise 1.8 ns at bit 1", close(rise["delay_ns"], 1.8, 1e-3) and rise["delay_bit"] == 1)
    check("other order: widest rise 0.3 ns at bit 15",
          close(rise["transition_ns"], 0.3, 1e-3) and rise["transition_bit"] == 15)
    check("other order: slowest fall 0.7 ns at bit 14", close(fall["delay_ns"], 0.7, 1e-3) and fall["delay_bit"] == 14)
    check("other order: widest fall 0.15 ns at bit 0",
          close(fall["transition_ns"], 0.15, 1e-3) and fall["transition_bit"] == 0)
    check("a missing output fails", fails(lambda: measure.clock_to_output(waves("arc_missing_output.txt"), 1.2, 9.5e-9)))
    check("an output that never falls fails", fails(lambda: measure.clock_to_output(waves("arc_stuck_high.txt"), 1.2, 9.5e-9)))
    check("a garbled table fails", fails(lambda: waves("arc_garbled.txt")))
    check("a window past the waveforms fails",
          fails(lambda: measure.clock_to_output(waves("arc_clean.txt"), 1.2, 30e-9)))


def test_currents():
    print("pin charge and leakage on synthetic currents", flush=True)
    columns = waves("cap_known.txt")
    rise = measure.capacitance(columns, "va0", 4.9e-9, 5.5e-9, 1.2)
    fall = -measure.capacitance(columns, "va0", 5.9e-9, 6.5e-9, 1.2)
    check("charge drawn rising is 2 fF", close(rise, 2e-15, 1e-17))
    check("charge returned falling is 1 fF", close(fall, 1e-15, 1e-17))
    check("a pin without its source current fails", fails(lambda: measure.capacitance(columns, "va1", 4.9e-9, 5.5e-9, 1.2)))
    power, currents = measure.leakage(waves("leak_settled.txt"), {"vdd": 1.2, "vret": 0.75}, 10e-6, 20e-6, 0.02)
    check("leakage of 50 nA at 1.2 V and 5 nA at 0.75 V is 63.75 nW", close(power, 63.75e-9, 1e-12))
    check("each supply's current kept apart", close(currents["vdd"], 50e-9, 1e-12) and close(currents["vret"], 5e-9, 1e-12))
    check("a current still moving fails",
          fails(lambda: measure.leakage(waves("leak_drifting.txt"), {"vdd": 1.2, "vret": 0.75}, 10e-6, 20e-6, 0.02)))
    check("a missing supply current fails",
          fails(lambda: measure.leakage(waves("leak_settled.txt"), {"vdd": 1.2, "vbench": 1.2}, 10e-6, 20e-6, 0.02)))


def seen(reads=(), writes=(), q_before=0, q_after=0, stored_before=None, stored_after=None):
    return {"read_rows": set(reads), "write_rows": set(writes), "q_before": q_before, "q_after": q_after,
            "stored_before": stored_before or {}, "stored_after": stored_after or {}}


def test_verdicts():
    print("verdicts of single accesses", flush=True)
    preset = characterise.preset_word
    exact = measure.exactly(5)
    check("a read of row 5 returning its word passes",
          measure.verdict(seen(reads=[5], q_after=0x5555), "read", exact, 0, preset))
    check("a read returning another word fails",
          not measure.verdict(seen(reads=[5], q_after=0xAAAA), "read", exact, 0, preset))
    check("a read of the wrong row fails",
          not measure.verdict(seen(reads=[10], q_after=0xAAAA), "read", exact, 0, preset))
    check("a read that also writes fails",
          not measure.verdict(seen(reads=[5], writes=[5], q_after=0x5555), "read", exact, 0, preset))
    check("a write that leaves the data passes",
          measure.verdict(seen(writes=[5], stored_after={5: 0xAAAA}), "write", exact, 0xAAAA, preset))
    check("a write that leaves other data fails",
          not measure.verdict(seen(writes=[5], stored_after={5: 0x5555}), "write", exact, 0xAAAA, preset))
    check("a write that moves Q fails",
          not measure.verdict(seen(writes=[5], q_after=1, stored_after={5: 0xAAAA}), "write", exact, 0xAAAA, preset))
    check("a write to a row without probes fails",
          not measure.verdict(seen(writes=[5]), "write", exact, 0xAAAA, preset))
    check("a blocked access passes when nothing opens",
          measure.verdict(seen(q_before=3, q_after=3), "blocked", exact, 0, preset))
    check("a blocked access fails when a wordline opens",
          not measure.verdict(seen(reads=[5], q_before=3, q_after=3), "blocked", exact, 0, preset))
    # address bit 2 of a read of row 4 (0x4444) instead of row 6: bit 2 right, bit 1 wrong
    wrong_row = seen(reads=[4], q_after=0x4444)
    check("an address bit that is right passes while another is wrong",
          measure.verdict(wrong_row, "read", measure.with_bit(2, 1), 0, preset, [2, 6, 10, 14]))
    check("the address bit that is wrong fails",
          not measure.verdict(wrong_row, "read", measure.with_bit(1, 1), 0, preset, [1, 5, 9, 13]))
    check("a data bit is judged on its own column",
          measure.verdict(seen(writes=[3], stored_after={3: 0x0001}), "write", measure.any_rows, 0x0001, preset, [0])
          and not measure.verdict(seen(writes=[3], stored_after={3: 0x0000}), "write", measure.any_rows, 0x0001,
                                  preset, [0]))
    check("an unknown operation fails", fails(lambda: measure.verdict(seen(), "erase", exact, 0, preset)))


def test_schedule():
    print("search sequences", flush=True)
    for group, plan in characterise.GROUPS.items():
        changes, tests, at_edge = characterise.schedule(plan, characterise.Centred())
        keys = characterise.keys_of(plan)
        check(f"{group}: every key appears once", len(keys) == len(set(keys)))
        kinds = {key.split("_", 1)[1] for key in keys}
        check(f"{group}: every input is tested for setup and hold, rising and falling",
              kinds == {"setup_rise", "setup_fall", "hold_rise", "hold_fall"})
        for pin, moments in changes.items():
            ordered = sorted(moments)
            if any(later[0] - earlier[0] < 1.0 for earlier, later in zip(ordered, ordered[1:])):
                check(f"{group}: changes of {pin} at least 1 ns apart", False)
    names = {key.split("_")[0] for group in characterise.GROUPS.values() for key in characterise.keys_of(group)}
    check("the searches cover A0..A3, WE, D0..D15 and SLEEP",
          names == {f"a{bit}" for bit in range(4)} | {f"d{bit}" for bit in range(16)} | {"we", "sleep"})
    for group, plan in characterise.GROUPS.items():
        keys = characterise.keys_of(plan)
        early, late = plan["bracket_ns"]
        truth = {key: early + (late - early) * (index + 0.5) / len(keys) for index, key in enumerate(keys)}

        def evaluate(offsets):
            return {key: {"passed": offsets[key] <= truth[key] if "setup" in key else offsets[key] >= truth[key],
                          "margin_ps": 0.0, "end_mv": 0.0} for key in keys}
        try:
            found = characterise.bisect(evaluate, keys, bracket=plan["bracket_ns"], steps=plan["steps"])
            ends = all(min(entry["passing_offset_ns"], entry["failing_offset_ns"]) <= truth[key]
                       <= max(entry["passing_offset_ns"], entry["failing_offset_ns"]) for key, entry in found.items())
        except Failure:
            ends = False
        check(f"{group}: its bracket and steps end every search within the resolution, around the boundary", ends)
    for group, plan in characterise.GROUPS.items():
        _, tests, at_edge = characterise.schedule(plan, characterise.Centred())
        for edge in tests:
            moving = characterise.under_test(plan, edge)
            check(f"{group}: one input or bus moves near edge {edge}", len(moving) == 1)
    both = characterise.GROUPS["data"]["closing"]["data_both_ways"]
    _, tests, _ = characterise.schedule(both, characterise.Centred())
    check("a test named without direction takes each bit's own: D0 falls and D4 rises at edge 1",
          tests[1].get("d0_setup_fall") == 0 and tests[1].get("d4_setup_rise") == 1)
    check("and the other way at edge 4, each keeping its old level",
          tests[4].get("d0_hold_rise") == 0 and tests[4].get("d4_hold_fall") == 1)
    wrong = {"initial": {"d": 0}, "changes": [("d", 1, "setup_fall", 1)], "operations": {1: "write"}}
    check("a bit that rises under a falling test fails", fails(lambda: characterise.schedule(wrong, characterise.Centred())))
    _, tests, _ = characterise.schedule(characterise.GROUPS["sleep"], characterise.Centred())
    check("a setup test latches the new level, a hold test the old one",
          tests[1]["sleep_setup_fall"] == 0 and tests[2]["sleep_hold_rise"] == 0
          and tests[3]["sleep_hold_fall"] == 1 and tests[4]["sleep_setup_rise"] == 1)


def test_closing():
    print("closing runs of a search", flush=True)
    plan = characterise.GROUPS["data"]
    keys = characterise.keys_of(plan)
    truth = {key: (0.18 if "hold" in key else -0.17) for key in keys}
    width = (plan["bracket_ns"][1] - plan["bracket_ns"][0]) / 2 ** plan["steps"]

    def judge(extra, bump=None, never=()):
        """Verdicts against truth, plus extra ns needed in some sequences; bump adds ps to the margins
        that one sequence measures."""
        def evaluate(name, offsets):
            results = {}
            for key in keys:
                sign = 1 if "hold" in key else -1
                need = truth[key] + extra.get(name, {}).get(key, 0.0) * sign
                passed = key not in never and sign * offsets[key] >= sign * need
                margin = 1000 * sign * offsets[key] + (bump or {}).get(name, 0.0)
                results[key] = {"passed": passed, "margin_ps": margin, "end_mv": 0.0}
            return results
        return evaluate

    names = list(characterise.GROUPS["data"]["closing"])
    closings = characterise.GROUPS["data"]["closing"]
    check("the data search closes on the words that move both ways, at their own offsets and together, "
          "on the view's edges and on sharp ones",
          names == ["data_both_ways", "data_together", "data_both_ways_sharp", "data_together_sharp"]
          and [bool(closings[name].get("together")) for name in names] == [False, True, False, True]
          and [bool(closings[name].get("sharp")) for name in names] == [False, False, True, True])
    check("every other search closes also on sharp edges",
          all(plan["closing"][f"{group}_sharp"].get("sharp") and not plan["closing"][f"{group}_sharp"].get("closing")
              for group, plan in characterise.GROUPS.items() if group != "data"))
    sharp = characterise.input_sources(characterise.GROUPS["enable"]["closing"]["enable_sharp"],
                                       characterise.Centred(), 1.2)
    lines = {line.split()[0]: line for line in sharp}
    check("a sharp closing ramps WE over 0.0333 ns and A over the view's 0.1667 ns",
          "pwl(0.000000n 0 2.983333n 0 3.016667n 1.2" in lines["VWE"]
          and "pwl(0.000000n 1.2 17.916667n 1.2 18.083333n 0" in lines["VA0"])
    own = characterise.ramp_points(0, [(18.0, 0), (3.1, 1, characterise.SHARP_RAMP_NS)], 1.2)
    check("a change with its own ramp keeps it, and the next takes the view's (0.0333 then 0.1667 ns)",
          own == "0.000000n 0 3.083333n 0 3.116667n 1.2 17.916667n 1.2 18.083333n 0")
    check("changes given out of order are put in order",
          characterise.ramp_points(1, [(10.0, 1), (5.0, 0)], 1.0) == "0.000000n 1 4.916667n 1 5.083333n 0 "
          "9.916667n 0 10.083333n 1")
    try:
        characterise.ramp_points(0, [(3.0, 1), (3.05, 0, 0.02)], 1.2)
        check("changes whose ramps overlap fail", False)
    except characterise.Failure:
        check("changes whose ramps overlap fail", True)
    moved = characterise.strictest({"d0_hold_fall": -0.01, "d4_hold_rise": 0.16, "d0_setup_fall": -0.03,
                                    "d4_setup_rise": 0.15})
    check("together: every hold at the latest hold (0.16 ns), every setup at the earliest (-0.03 ns)",
          moved == {"d0_hold_fall": 0.16, "d4_hold_rise": 0.16, "d0_setup_fall": -0.03, "d4_setup_rise": -0.03})
    moved = characterise.strictest({"d0_hold_fall": 0.2, "d4_hold_rise": 0.1})
    check("together, the other order: both holds at 0.2 ns", moved == {"d0_hold_fall": 0.2, "d4_hold_rise": 0.2})
    for order in (["data", "data_both_ways"], ["data_both_ways", "data"]):
        # the words that move both ways need 25 ps more on D4's rising hold and on D9's falling setup
        evaluate = judge({"data_both_ways": {"d4_hold_rise": 0.025, "d9_setup_fall": 0.025}})
        found = characterise.bisect(lambda offsets: evaluate("data", offsets), keys, bracket=plan["bracket_ns"],
                                    steps=plan["steps"])
        closed = characterise.closing(evaluate, order, keys, found, width, characterise.CLOSING_ROUNDS)
        hold, setup, other = closed["d4_hold_rise"], closed["d9_setup_fall"], closed["d5_hold_rise"]
        check(f"closing {order[0]} first: D4's rising hold widened by whole widths to just past 205 ps",
              hold["ps"] >= 205.0 and hold["widened_ps"] > 0 and hold["ps"] - 205.0 < width * 1000
              and close(hold["ps"] - hold["searched_ps"], hold["widened_ps"], 1e-6))
        check(f"closing {order[0]} first: D9's falling setup widened to the early side past 195 ps",
              setup["ps"] >= 195.0 and setup["passing_offset_ns"] <= -0.195 and setup["widened_ps"] > 0)
        check(f"closing {order[0]} first: a test that passed stays at its bisection",
              other["widened_ps"] == 0 and other["ps"] == other["searched_ps"])
    for bumped in ("data", "data_both_ways"):
        for order in (["data", "data_both_ways"], ["data_both_ways", "data"]):
            evaluate = judge({}, bump={bumped: 3.0})
            found = characterise.bisect(lambda offsets: evaluate("data", offsets), keys, bracket=plan["bracket_ns"],
                                        steps=plan["steps"])
            closed = characterise.closing(evaluate, order, keys, found, width, characterise.CLOSING_ROUNDS)
            entry = closed["d5_hold_rise"]
            check(f"the larger margin ({bumped}, 3 ps more) is the figure, {order[0]} closed first",
                  close(entry["ps"] - entry["closing_margins_ps"][[name for name in order if name != bumped][0]], 3.0, 1e-6)
                  and entry["widened_ps"] == 0)
    # together, a rising hold needs 20 ps more than alone, and the falling holds keep their own figures
    truth_fall = {key: (-0.01 if key.endswith("hold_fall") else truth[key]) for key in keys}

    def coupled(name, offsets):
        results = {}
        for key in keys:
            sign = 1 if "hold" in key else -1
            need = truth_fall[key] + (0.02 if name == "data_together" and key.endswith("hold_rise") else 0.0)
            results[key] = {"passed": sign * offsets[key] >= sign * need, "margin_ps": 1000 * sign * offsets[key],
                            "end_mv": 0.0}
        return results
    found = characterise.bisect(lambda offsets: coupled("data", offsets), keys, bracket=plan["bracket_ns"],
                                steps=plan["steps"])
    closed = characterise.closing(coupled, ["data", "data_both_ways", "data_together"], keys, found, width,
                                  characterise.CLOSING_ROUNDS, together=["data_together"])
    check("together: D4's rising hold widened to at least 200 ps, within a width of it",
          200.0 <= closed["d4_hold_rise"]["ps"] < 200.0 + 1000 * width and closed["d4_hold_rise"]["widenings"] > 0)
    check("together: D0's falling hold keeps its own figure near -10 ps, not the shared moment",
          -10.0 <= closed["d0_hold_fall"]["ps"] < -10.0 + 1000 * width and closed["d0_hold_fall"]["widenings"] == 0)
    def backwards(requests):
        return {name: coupled(name, requests[name]) for name in reversed(list(requests))}
    again = characterise.closing(coupled, ["data", "data_both_ways", "data_together"], keys, found, width,
                                 characterise.CLOSING_ROUNDS, together=["data_together"], run_round=backwards)
    check("a round run in another order gives the same figures", again == closed)
    check("a closing with only sequences that move together fails",
          fails(lambda: characterise.closing(coupled, ["data_together"], keys, found, width, 3,
                                             together=["data_together"])))
    evaluate = judge({}, never=("d2_hold_fall",))
    found = {key: {"ps": 0.0, "failing_ps": 0.0, "end_mv": 0.0, "passing_offset_ns": truth[key],
                   "failing_offset_ns": truth[key]} for key in keys}
    check("a test that never passes fails after the last widening",
          fails(lambda: characterise.closing(evaluate, ["data"], keys, found, width, 3)))


def test_judge():
    print("setup and hold verdicts on synthetic waveforms", flush=True)
    plan = {"initial": {"sleep": 0, "we": 0, "a": 5, "d": 0xAAAA},
            "changes": [("we", 1, "setup_rise", 1), ("we", 2, "hold_fall", 0)],
            "operations": {1: "write", 2: "write"}, "bracket_ns": (-0.32, 0.32)}
    probes = {"vdda": "v(vdda)", "rwl": [f"v(rwl{row})" for row in range(16)],
              "wwl": [f"v(wwl{row})" for row in range(16)], "q": [f"v(q{bit})" for bit in range(16)],
              "cells": {5: [f"v(s5_{bit})" for bit in range(16)]}}
    offsets = characterise.Centred()
    results = characterise.judge(waves("judge_write.txt"), plan, 1.2, probes, offsets)
    setup, hold = results["we_setup_rise"], results["we_hold_fall"]
    check("WE 100 ps before the edge: write passes with a setup of +100 ps",
          setup["passed"] and close(setup["margin_ps"], 100.0, 0.5))
    check("WE 50 ps after the edge: write passes with a hold of +50 ps",
          hold["passed"] and close(hold["margin_ps"], 50.0, 0.5))
    results = characterise.judge(waves("judge_late.txt"), plan, 1.2, probes, offsets)
    check("WE after the edge gives a setup of -100 ps",
          close(results["we_setup_rise"]["margin_ps"], -100.0, 0.5))
    check("WE before the edge gives a hold of -50 ps", close(results["we_hold_fall"]["margin_ps"], -50.0, 0.5))
    results = characterise.judge(waves("judge_read_instead.txt"), plan, 1.2, probes, offsets)
    check("a read where a write is due fails both tests",
          not results["we_setup_rise"]["passed"] and not results["we_hold_fall"]["passed"])
    check("a third edge that never comes fails",
          fails(lambda: characterise.judge(waves("judge_write.txt"), dict(plan, operations={1: "write", 2: "write", 3: "read"}),
                                           1.2, probes, offsets)))


def test_netlists():
    print("net names in both netlists", flush=True)
    flat = characterise.Netlist(body("netlist_flat.spice"))
    check("the flat macro is recognised", flat.kind == "macro-extracted" and flat.includes() == [])
    check("a cell node of the flat macro joins its path with _",
          flat.node("xarray", "x3_5", "s") == "xmacro.xarray_x3_5_s")
    check("a receiver node of the flat macro", flat.node("xperiphery", "xrr0", "z") == "xmacro.xperiphery_xrr0_z")
    check("a wordline of the flat macro", flat.node("RWL0") == "xmacro.rwl0")
    check("a node missing from the flat macro fails", fails(lambda: flat.node("xarray", "x3_6", "s")))
    leaves = characterise.Netlist(body("netlist_leaves.spice"))
    check("the leaf netlist is recognised", leaves.kind == "leaf-extracted" and len(leaves.includes()) == 2)
    check("a cell node inside the extracted array", leaves.node("xarray", "x3_5", "s") == "xmacro.xarray.x3_5_s")
    check("a receiver node inside its extracted leaf",
          leaves.node("xperiphery", "xrr0", "z") == "xmacro.xperiphery.xrr0.z")
    check("a net of the periphery", leaves.node("xperiphery", "al0") == "xmacro.xperiphery.al0")
    check("a net of the macro", leaves.node("vdda") == "xmacro.vdda")
    check("a node missing from a leaf fails", fails(lambda: leaves.node("xperiphery", "xrr0", "nothere")))
    check("an instance missing from the periphery fails", fails(lambda: leaves.node("xperiphery", "xrr99", "z")))
    (WORK / "short.spice").write_text(".subckt array RWL0 VSS\n.ends array\n")
    check("a leaf netlist that lacks a leaf fails", fails(lambda: characterise.Netlist(WORK / "short.spice")))


# writer, reader and OpenSTA

def records(folder, skip=None, garble=None):
    for case in sorted((CASES / "records").glob("*/*.json")):
        bench, corner = case.parent.name, case.stem
        if (bench, corner) == skip:
            continue
        text = body(case.relative_to(CASES)).read_text()
        if (bench, corner) == garble:
            text = text.replace('"slew_ns": 0.1', '"slew_ns": "fast"').replace('"power_nw": ', '"power_nw": "x" and ')
        target = folder / "spec" / bench / corner / "liberty.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)


def write(folder, report, out):
    out.mkdir(parents=True, exist_ok=True)
    return subprocess.run([sys.executable, str(ROOT / "liberty" / "write_liberty.py"), str(folder), "--area", str(report),
                           "--out", str(out)], capture_output=True, text=True)


def sta_read(lib):
    """OpenSTA's output on reading lib; every line that names a warning or an error is a fault."""
    if shutil.which("sta") is None:
        return None, ["sta is not on PATH"]
    script = WORK / "read.tcl"
    script.write_text(f"read_liberty {lib}\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    faults = [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()]
    if done.returncode != 0:
        faults.append(f"sta exited with {done.returncode}")
    return output, faults


def test_writer():
    print("write_liberty.py on synthetic records", flush=True)
    folder, out = WORK / "runs", WORK / "out"
    records(folder)
    report = body("report.json")
    done = write(folder, report, out)
    check("the writer takes a full set of records", done.returncode == 0)
    for corner in CORNERS:
        lib = out / f"havloop_{corner}.lib"
        check(f"{corner}: file written and marked generated",
              lib.is_file() and "Generated by" in "".join(lib.read_text().splitlines()[:3]))
        if not lib.is_file():
            continue
        text = lib.read_text()
        check(f"{corner}: area of the LVS report", "area : 12345.6;" in text)
        scale = {"ss": 2.0, "tt": 1.0, "ff": 0.6}[corner]
        code, value = clk_to_q(lib, 0.01)
        check(f"{corner}: CLK to Q read back at 0.01 pF", code == 0 and close(value, scale * 1.34, 1e-4))
        code, value = clk_to_q(lib, 0.03)
        check(f"{corner}: CLK to Q read back between loads", code == 0 and close(value, scale * 1.42, 1e-4))
        check(f"{corner}: setup of D7 falling", f"values (\"{scale * -0.02:.4f}\")" in text)
        check(f"{corner}: hold of D7 rising as the closing run widened it",
              f"values (\"{write_liberty.constraint_text((scale * 40.0 + 18.75) / 1000)}\")" in text)
        _, faults = sta_read(lib)
        check(f"{corner}: OpenSTA reads it with no warning", not faults)
    check("a figure rounded up to 0.1 ps: 0.18751 ns is 0.1876, -0.08438 ns is -0.0843",
          write_liberty.constraint_text(0.18751) == "0.1876" and write_liberty.constraint_text(-0.08438) == "-0.0843")
    check("a figure on the grid stays: 0.15 ns is 0.1500", write_liberty.constraint_text(0.15) == "0.1500")
    summary = out / "summary.md"
    check("summary lists the widened hold of D7 at every corner",
          summary.is_file() and all(f"| {corner} | d7_hold_rise |" in summary.read_text() for corner in CORNERS))
    check("summary written with every run folder",
          summary.is_file() and "build/liberty/cases/spec/search_data/ff" in summary.read_text())
    shutil.rmtree(folder)
    records(folder, skip=("leakage", "tt"))
    check("a missing run fails", write(folder, report, WORK / "out_missing").returncode != 0)
    shutil.rmtree(folder)
    records(folder, garble=("arcs", "ss"))
    check("a garbled figure fails", write(folder, report, WORK / "out_garbled").returncode != 0)
    shutil.rmtree(folder)
    records(folder)
    shutil.rmtree(folder)
    records(folder)
    moved = folder / "spec" / "search_address" / "tt" / "liberty.json"
    moved.write_text(moved.read_text().replace('"a0_hold_rise"', '"d0_hold_rise"'))
    check("a test that two searches give fails", write(folder, report, WORK / "out_double").returncode != 0)
    shutil.rmtree(folder)
    records(folder)
    unclosed = folder / "spec" / "search_enable" / "ff" / "liberty.json"
    unclosed.write_text(unclosed.read_text().replace('"widened_ps"', '"other"', 1))
    check("a search without its closing figures fails", write(folder, report, WORK / "out_unclosed").returncode != 0)
    shutil.rmtree(folder)
    records(folder)
    check("a report without the area fails", write(folder, body("report_without_area.json"), WORK / "out_area").returncode != 0)
    check("a missing report fails", write(folder, WORK / "no_report.json", WORK / "out_report").returncode != 0)
    copy = WORK / "runs_again"
    shutil.copytree(folder, copy)
    done = subprocess.run([sys.executable, str(ROOT / "liberty" / "write_liberty.py"), str(folder), str(copy), "--area",
                           str(report), "--out", str(WORK / "out_twice")], capture_output=True, text=True)
    check("the same run found twice fails", done.returncode != 0)
    bad = WORK / "bad.lib"
    bad.write_text((out / "havloop_tt.lib").read_text().replace("cell_rise (clock_to_q)", "cell_rise (no_template)", 1))
    _, faults = sta_read(bad)
    check("OpenSTA's warning about a table without its template is caught", bool(faults))


def test_committed():
    print("committed Liberty files in OpenSTA", flush=True)
    for corner in CORNERS:
        lib = ROOT / "liberty" / f"havloop_{corner}.lib"
        if not lib.is_file():
            check(f"liberty/havloop_{corner}.lib exists", False)
            continue
        output, faults = sta_read(lib)
        for fault in faults:
            print(f"     {fault}")
        check(f"liberty/havloop_{corner}.lib read with no warning or error", not faults)
        check(f"liberty/havloop_{corner}.lib says it is generated", "Generated by" in lib.read_text()[:400])
        code, value = clk_to_q(lib, 0.0023)
        check(f"liberty/havloop_{corner}.lib gives a CLK to Q at an sg13g2_buf_1 input", code == 0 and value and value > 0)


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    for test in (test_reader, test_constraints, test_data_hold, test_arcs, test_currents, test_verdicts, test_schedule,
                 test_closing, test_judge, test_netlists, test_writer, test_committed):
        try:
            test()
        except Exception as error:  # a crash is a failed check, never a skip
            check(f"{test.__name__} ran to its end ({type(error).__name__}: {error})", False)
    shutil.rmtree(WORK, ignore_errors=True)
    print(f"{len(total) - len(failures)} passed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
