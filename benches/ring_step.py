import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import model as model_bench
from benches.power_up import CODES
from benches.rings import frequency
from benches.spice import run, signoff_env
from pathgate import cpu
from pathgate.wave import read_wrdata

# maximum time steps tried, in seconds, against the reference
REFERENCE = 0.5e-12
STEPS = [0.25e-12, 1e-12, 1.25e-12, 2.5e-12, 5e-12]
# the ring's idle and flush frequency must hold to this against the reference run
LIMIT_PCT = 0.05
PARALLEL = 2


def corner():
    env = signoff_env("ring_step")
    if env["corner"] not in CODES:
        raise SystemExit(f"ring_step: no band and dac for corner {env['corner']}")
    return env


def step_name(step):
    return f"{step * 1e12:g}".replace(".", "p")


def ring_frequencies(env, folder, band, dac, step):
    """Replica and main ring frequency (Hz) from the model bench's ring deck at this maximum step."""
    name = f"ring_step_{step_name(step)}"
    nodeset = model_bench.idac_start(env, folder, name, band, dac)
    run(folder, name, model_bench.ring_deck(env, name, band, dac, step=step, nodeset=nodeset))
    waves = read_wrdata(folder / f"{name}.txt", ["replica", "main"])
    return {ring: frequency(waves["time"], waves[ring], model_bench.RING_SETTLE) for ring in ("replica", "main")}


def errors_pct(reference, trial):
    """Each ring's frequency error against the reference run, in percent."""
    if set(trial) != set(reference):
        raise ValueError(f"rings {sorted(trial)} against {sorted(reference)}")
    errors = {}
    for ring, value in trial.items():
        if not (math.isfinite(value) and value > 0 and reference[ring] > 0):
            raise ValueError(f"{ring}: frequency {value!r} against {reference[ring]!r}")
        errors[ring] = 100 * (value / reference[ring] - 1)
    return errors


def largest_step(errors, limit=LIMIT_PCT):
    """The largest step at or below which every step keeps every ring within limit percent."""
    if not errors:
        raise ValueError("no step was run")
    largest = None
    for step in sorted(errors):
        if max(abs(value) for value in errors[step].values()) > limit:
            break
        largest = step
    if largest is None:
        raise ValueError(f"no step keeps the rings within {limit} %")
    return largest


def main():
    env = corner()
    folder = pathlib.Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    band, dac = CODES[env["corner"]]

    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {step: pool.submit(ring_frequencies, env, folder, band, dac, step) for step in [REFERENCE] + STEPS}
        measured = {step: future.result() for step, future in runs.items()}

    reference = measured.pop(REFERENCE)
    errors = {step: errors_pct(reference, trial) for step, trial in measured.items()}
    print(f"code_band = {band}\ncode_dac = {dac}")
    for ring, value in reference.items():
        print(f"{ring}_ghz = {value / 1e9:.5f}")
    for step, trial in errors.items():
        for ring, value in trial.items():
            print(f"{ring}_error_{step_name(step)}ps_pct = {value:.4f}")
    print(f"largest_step_ps = {largest_step(errors) * 1e12:g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ring_step: {error}", file=sys.stderr)
        sys.exit(1)
    cpu.report("ring_step")
