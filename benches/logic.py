import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

from pathgate import cpu

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
MODEL = ROOT / "model"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
STANDIN = BENCH / "plant_standin.sv"
STANDIN_PARAMS = ROOT / "tests" / "cases" / "logic_standin.params"

PARALLEL = 2
# the cases that simulate the longest time, about four and one minutes of the bench's six in a CI run
LONGEST_CASES = ("gaps_12k", "ramp_60k")
# ramp rate of the ring under a temperature ramp, % of f per microsecond
RAMP_DRIFT_PCT_PER_US = 0.001
LARGEST_DAC_STEP_PCT = 0.5
# the trim's reach on its longer side, from code 32 to code 0
TRIM_REACH_CODES = 32
# the crosstalk case multiplies the short channel's far-end pulses by this. At 10, codes 6 and 7 close in the
# lane model with the test parameters, and at 8 only code 7 fails on a short burst.
CROSSTALK_SCALE = 10.0

CHECK = re.compile(r"tb: check (\S+) (pass|FAIL)(?: (.*))?")
VALUE = re.compile(r"tb: value (\S+) (-?\d+(?:\.\d+)?)")
CASE = re.compile(r"tb: case (\S+) checks (\d+) failures (\d+)")
SAMPLE = re.compile(r"tb: sample (\S+) unknown (\d+)")
UNKNOWN = re.compile(r"tb: unknown_outputs (\d+)")


def parse_case(text, name):
    """Checks, failures, failed checks and values of one case from the testbench's output."""
    checks, failed, values, summary = [], [], {}, None
    for line in text.splitlines():
        if not line.startswith("tb:"):
            continue
        if match := CHECK.fullmatch(line):
            checks.append(match[1])
            if match[2] == "FAIL":
                failed.append(f"{match[1]} {match[3] or ''}".strip())
        elif match := VALUE.fullmatch(line):
            values[match[1]] = float(match[2])
        elif match := CASE.fullmatch(line):
            if summary is not None:
                raise ValueError(f"case {name}: two summary lines")
            summary = (match[1], int(match[2]), int(match[3]))
        else:
            raise ValueError(f"case {name}: garbled line: {line!r}")
    if summary is None:
        raise ValueError(f"case {name}: no summary line, so the run did not finish")
    if summary[0] != name:
        raise ValueError(f"case {name}: the summary names case {summary[0]}")
    if summary[1] != len(checks) or summary[2] != len(failed) or not checks:
        raise ValueError(f"case {name}: the summary gives {summary[1]} checks and {summary[2]} failures, "
                         f"the lines {len(checks)} and {len(failed)}")
    return {"checks": len(checks), "failed": failed, "values": values}


def clean_codes(mask):
    """The CTLE codes set in the clean register's value."""
    value = int(mask)
    if value != mask or not 0 <= value < 256:
        raise ValueError(f"clean codes {mask} is not an 8-bit value")
    return [code for code in range(8) if value >> code & 1]


def parse_reset(text):
    """Unknown output bits after reset from the Icarus testbench's output."""
    samples, worst = 0, None
    for line in text.splitlines():
        if not line.startswith("tb:"):
            continue
        if SAMPLE.fullmatch(line):
            samples += 1
        elif match := UNKNOWN.fullmatch(line):
            if worst is not None:
                raise ValueError("reset test: two unknown_outputs lines")
            worst = int(match[1])
        else:
            raise ValueError(f"reset test: garbled line: {line!r}")
    if worst is None or samples == 0:
        raise ValueError("reset test: no unknown_outputs figure, so the run did not finish")
    return worst


def read_standin_params(path):
    """The stand-in's parameter file as a dict of name to a list of numbers."""
    tokens = pathlib.Path(path).read_text().split()
    params, position = {}, 0
    while position < len(tokens):
        name = tokens[position]
        try:
            count = int(tokens[position + 1])
            values = [float(token) for token in tokens[position + 2:position + 2 + count]]
        except (IndexError, ValueError):
            raise ValueError(f"{path}: garbled entry {name}") from None
        if len(values) != count:
            raise ValueError(f"{path}: {name} is short of values")
        params[name] = values
        position += 2 + count
    return params


def write_standin_params(path, params):
    pathlib.Path(path).write_text("".join(f"{name} {len(values)} " + " ".join(f"{value:.6g}" for value in values)
                                          + "\n" for name, values in params.items()))


class StandIn:
    """The small plant of benches/logic, used while the lane model does not exist."""

    label = "stand-in plant benches/logic/plant_standin.sv"
    base = STANDIN_PARAMS

    def sources(self):
        return [STANDIN]

    def tempco_pct_per_k(self):
        return read_standin_params(self.base)["tempco_pct_per_k"][0]

    def trim_reach_pct(self):
        return TRIM_REACH_CODES * abs(read_standin_params(self.base)["trim_gain_pct"][0])

    def write(self, path, scale_frequency=1.0, offset_pct=None, no_clean_code=False, fext_scale=1.0):
        params = read_standin_params(self.base)
        for band in range(4):
            params[f"freq_band{band}"] = [value * scale_frequency for value in params[f"freq_band{band}"]]
        if offset_pct is not None:
            params["offset_pct"] = [offset_pct]
        if no_clean_code:
            params["ctle_window_long"] = params["ctle_window_short"] = [7, 0]
        # the stand-in has no crosstalk, so the short channel keeps the lower half of the long window
        if fext_scale != 1.0:
            low, high = params["ctle_window_long"]
            params["ctle_window_short"] = [low, low + (high - low) // 2]
        write_standin_params(path, params)
        return []


class LaneModel:
    """The real-number lane model of model/, with its fixed parameter set for tests."""

    label = "lane model model/pg_lane_model.sv"
    base = MODEL_PARAMS

    def sources(self):
        files = sorted(MODEL.glob("*.sv"))
        packages = [path for path in files if path.stem.endswith("_pkg")]
        return packages + [path for path in files if path not in packages and not path.stem.endswith("_bench")]

    def tempco_pct_per_k(self):
        from pathgate.model_params import read_parameters
        return float(read_parameters(self.base)["osc_temp_pct_per_k"][0])

    def trim_reach_pct(self):
        from pathgate.model_params import read_parameters
        return TRIM_REACH_CODES * abs(float(read_parameters(self.base)["osc_trim_pct_per_code"][0]))

    def write(self, path, scale_frequency=1.0, offset_pct=None, no_clean_code=False, fext_scale=1.0):
        from pathgate.model_params import read_parameters, write_parameters
        params = read_parameters(self.base)
        for band in range(4):
            params[f"osc_band{band}_ghz"] = params[f"osc_band{band}_ghz"] * scale_frequency
        if offset_pct is not None:
            params["osc_offset_pct"] = offset_pct
        for lane in ("fext_a", "fext_b"):
            params[f"channel_short_{lane}"] = params[f"channel_short_{lane}"] * fext_scale
        write_parameters(path, params)
        # the model has no parameter that spoils every code, so the testbench flips bits of the word
        return ["+flip_words"] if no_clean_code else []


def plant():
    return LaneModel() if (MODEL / "pg_lane_model.sv").is_file() else StandIn()


def cases(lane):
    """Each case: name, plusargs, and the changes to the plant's parameters."""
    tempco = abs(lane.tempco_pct_per_k())
    ramp_us = max(1000.0, 60 * tempco / RAMP_DRIFT_PCT_PER_US)
    drift_moves = 1 if 5 * tempco > LARGEST_DAC_STEP_PCT else 0
    ramp_moves = int(60 * tempco / LARGEST_DAC_STEP_PCT)
    gaps_us = max(1000.0, 12 * tempco / RAMP_DRIFT_PCT_PER_US)
    gaps_moves = int(12 * tempco / LARGEST_DAC_STEP_PCT)
    return [
        ("long", ["+channel=long"], {}),
        ("short", ["+channel=short"], {}),
        ("crosstalk", ["+channel=short"], {"fext_scale": CROSSTALK_SCALE}),
        ("no_band", [], {"scale_frequency": 0.6}),
        ("dead_fll_clk", [], {}),
        ("no_clean_code", [], {"no_clean_code": True}),
        ("trim_end", [], {"offset_pct": lane.trim_reach_pct() + 0.4}),
        ("drift_5k", [f"+min_moves={drift_moves}"], {}),
        ("gaps_12k", ["+burst_us=0.5", "+gap_us=0.5", "+no_skip", f"+ramp_us={gaps_us:.0f}", f"+min_moves={gaps_moves}"], {}),
        ("ramp_60k", [f"+ramp_us={ramp_us:.0f}", f"+min_moves={ramp_moves}"], {"offset_pct": 0.75}),
    ]


def started_first(chosen):
    """The cases in the order they are started: the longest ones first, so that the others run beside them."""
    return sorted(chosen, key=lambda case: case[0] not in LONGEST_CASES)


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    pathlib.Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise RuntimeError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n{tail}")
    return result.stdout


def build(lane, folder):
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise RuntimeError("no rtl/*.sv")
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", "tb_logic", "-Mdir", str(objects), "-j", str(PARALLEL),
               "-o", "tb_logic"] + [str(path) for path in lane.sources() + [BENCH / "tb_logic.sv"] + rtl]
    run(command, folder / "build.log", folder)
    return objects / "tb_logic"


def run_case(binary, lane, folder, name, plusargs, changes, trace):
    params = folder / f"{name}.params"
    plusargs = plusargs + lane.write(params, **changes)
    command = [str(binary), f"+case={name}", f"+params={params}"] + plusargs
    if trace:
        command.append(f"+training_trace={folder / 'training_trace.csv'}")
    return parse_case(run(command, folder / f"{name}.log", folder), name)


def reset_test(folder):
    vvp = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset", str(BENCH / "tb_reset.sv")]
        + [str(path) for path in sorted(RTL.glob("*.sv"))], folder / "reset_build.log", folder)
    return parse_reset(run(["vvp", "-n", str(vvp)], folder / "reset.log", folder))


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench around the lane model")
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    lane = plant()
    print(f"logic: {lane.label}, parameters {lane.base.relative_to(ROOT)}")
    try:
        binary = build(lane, folder)
        chosen = [case for case in cases(lane) if not arguments.case or case[0] in arguments.case]
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {name: pool.submit(run_case, binary, lane, folder, name, plusargs, changes, name == "long")
                       for name, plusargs, changes in started_first(chosen)}
            results = {name: futures[name].result() for name, _, _ in chosen}
        unknown = reset_test(folder)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name, result in results.items():
        values = result["values"]
        codes = ", ".join(f"{key.replace('_', ' ')} {values[key]:.0f}"
                          for key in ("band", "dac", "trim", "ctle_code") if key in values)
        if "clean_codes" in values:
            codes += ", clean codes " + " ".join(str(code) for code in clean_codes(values["clean_codes"]))
        print(f"logic: case {name}: {result['checks']} checks, {len(result['failed'])} failed"
              + (f"; {codes}" if codes else ""))
        for failed in result["failed"]:
            print(f"logic:   failed {failed}")
        failures += len(result["failed"])

    # crosstalk that closes the top codes moves the short channel's code below the long one's
    if "long" in results and "crosstalk" in results:
        long_code = results["long"]["values"].get("ctle_code")
        short_code = results["crosstalk"]["values"].get("ctle_code")
        below = long_code is not None and short_code is not None and short_code < long_code
        shown = [f"{code:.0f}" if code is not None else "missing" for code in (short_code, long_code)]
        print(f"logic: ctle code, short channel with crosstalk {shown[0]} against long {shown[1]}: "
              + ("below, pass" if below else "not below, failed"))
        failures += 0 if below else 1

    print(f"logic: reset test in Icarus, {unknown} output bits unknown after reset")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    status = main()
    cpu.report("logic")
    sys.exit(status)
