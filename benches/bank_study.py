"""Report of the bank study that `make bank-study` leaves under build/bank_study."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mc_report  # noqa: E402

from oscillator import model, schematic  # noqa: E402

BENCH = "bias"
SAMPLE = re.compile(r"_sample_(\d+)$")
STEPS = 15
CENTRE = 8
STEP_LIMITS = (0.5, 8.0)
MSB_STEP = 7            # the step from code 7 to code 8
DEVICE = "sky130_fd_pr__pfet_g5v0d10v5"
MISMATCH = f"sw_mm_vth0_{DEVICE}"
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class StudyError(RuntimeError):
    pass


def printed(log):
    """{name: [values]} of the 'name = number' lines of one run's log."""
    try:
        return mc_report.printed(log)
    except mc_report.ReportError as error:
        raise StudyError(str(error)) from None


def runs(folder):
    """{sample: folder} of every mismatch run of the bench."""
    found = {}
    for run in sorted((Path(folder) / "spec" / BENCH).glob("*")):
        match = SAMPLE.search(run.name)
        if match and run.is_dir():
            found[int(match.group(1))] = run
    if not found:
        raise StudyError(f"no mismatch run of {BENCH} under {folder}/spec/{BENCH}")
    return found


def read_samples(folder, expected):
    """{sample: (steps in %, code-8 current in uA)} of every run, which must all have printed."""
    found = runs(folder)
    if len(found) != expected:
        raise StudyError(f"{len(found)} mismatch runs, expected {expected}")
    samples = {}
    for sample, run in found.items():
        log = run / "command.log"
        if not log.is_file():
            raise StudyError(f"sample {sample}: no {log}")
        values = printed(log)
        steps, centre = values.get("step_pct", []), values.get(f"nbias_code{CENTRE}_ua", [])
        if len(steps) != STEPS or len(centre) != 1:
            raise StudyError(f"sample {sample}: {len(steps)} steps and {len(centre)} "
                             f"code-{CENTRE} currents")
        if not all(math.isfinite(x) for x in steps + centre) or not centre[0] > 0:
            raise StudyError(f"sample {sample}: a value is not finite or the current not positive")
        samples[sample] = (steps, centre[0])
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} sample; a spread needs two at least")
    return samples


def header_parameters(header):
    """mismatch_factor and MC_MM_SWITCH of a run's header, and the kit's models_global.spice."""
    text = Path(header).read_text()
    values = {}
    for name in ("mismatch_factor", "MC_MM_SWITCH"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise StudyError(f"{header}: expected one .param {name}, found {len(found)}")
        values[name] = float(found[0])
    includes = [line.split(None, 1)[1].strip().strip('"') for line in text.splitlines()
                if line.lower().startswith(".include ") and line.rstrip().endswith("models_global.spice")]
    if len(includes) != 1:
        raise StudyError(f"{header}: includes {len(includes)} models_global.spice, expected one")
    return values["mismatch_factor"], values["MC_MM_SWITCH"], Path(includes[0])


def kit_mismatch(models_global):
    """The kit's VT mismatch coefficient of the device, in V um."""
    found = re.findall(rf"^\+?\s*{MISMATCH}\s*=\s*{NUMBER}", Path(models_global).read_text(),
                       re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{models_global}: expected one {MISMATCH}, found {len(found)}")
    return float(found[0])


def pelgrom(coefficient, factor, width, length, overdrive, units=2 * CENTRE - 1):
    """Sigma of the MSB step in units: each unit's current varies by 2 sigma_VT / V_ov in the
    square law, sigma_VT = coefficient * factor / sqrt(W L), and the step is the sum of units
    independent units' errors (8 on, 7 off)."""
    if not overdrive > 0 or not width > 0 or not length > 0:
        raise StudyError("the overdrive and the unit's size must be positive")
    sigma_vt = coefficient * factor / math.sqrt(width * length)
    return math.sqrt(units) * 2 * sigma_vt / overdrive, sigma_vt


def unit_overdrive(design, unit_current, celsius=27.0):
    bank = design["bank"]
    vt, k = model.device("p", bank["length"], celsius)
    return math.sqrt(2 * unit_current / (k * bank["width"] / bank["length"]))


def spread(values):
    return statistics.fmean(values), statistics.stdev(values), min(values), max(values)


def outside(value, limits=STEP_LIMITS):
    return not limits[0] <= value <= limits[1]


def table(samples, design):
    """Rows of each step's spread in units and in %, and its count outside the limits."""
    units = design["bank"]["base"] + CENTRE
    rows = []
    for step in range(STEPS):
        pct = [steps[step] for steps, _ in samples.values()]
        rows.append((step, spread([x * units / 100 for x in pct]), spread(pct),
                     sum(outside(x) for x in pct)))
    return rows


def report(folder, expected, design):
    samples = read_samples(folder, expected)
    first = runs(folder)[min(samples)]
    factor, switch, models_global = header_parameters(first / "header.spice")
    if switch != 1:
        raise StudyError(f"{first}: MC_MM_SWITCH is {switch:g}, so the runs had no mismatch")
    coefficient = kit_mismatch(models_global)
    bank = design["bank"]
    unit_current = statistics.fmean(c for _, c in samples.values()) * 1e-6 / (bank["base"] + CENTRE)
    overdrive = unit_overdrive(design, unit_current)
    estimate, sigma_vt = pelgrom(coefficient, factor, bank["width"], bank["length"], overdrive)
    rows = table(samples, design)
    failing = sum(any(outside(x) for x in steps) for steps, _ in samples.values())
    lines = [
        f"# Bank study, units of {design['bank']['width']:g}/{design['bank']['length']:g} um",
        "",
        f"{len(samples)} mismatch samples of `{BENCH}` at tt, 27 C, 3.3 V, from {folder}. "
        f"Base {bank['base']} units, and one unit is 1/{bank['base'] + CENTRE} of the code-{CENTRE} current.",
        "",
        "| Step | Mean (units) | Sigma (units) | Least (units) | Greatest (units) "
        "| Mean (%) | Sigma (%) | Least (%) | Greatest (%) | Outside | Pelgrom sigma (units) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for step, (u_mean, u_sigma, u_low, u_high), (p_mean, p_sigma, p_low, p_high), count in rows:
        beside = f"{estimate:.3f}" if step == MSB_STEP else ""
        lines.append(f"| {step} to {step + 1} | {u_mean:.3f} | {u_sigma:.3f} | {u_low:.3f} | "
                     f"{u_high:.3f} | {p_mean:.3f} | {p_sigma:.3f} | {p_low:.3f} | {p_high:.3f} | "
                     f"{count} | {beside} |")
    lines += [
        "",
        f"Samples with a step outside {STEP_LIMITS[0]:g} to {STEP_LIMITS[1]:g} %: "
        f"{failing} of {len(samples)}.",
        "",
        f"Pelgrom's estimate uses {MISMATCH} = {coefficient:g} V um from {models_global.name} "
        f"and mismatch_factor = {factor:g}, which the kit applies as a delvto of that over "
        f"sqrt(l w mult). One unit then has sigma VT = {sigma_vt * 1e3:.2f} mV. At the mean unit "
        f"current of {unit_current * 1e9:.1f} nA the square-law fit of L = {bank['length']:g} um "
        f"gives V_ov = {overdrive * 1e3:.0f} mV, so sigma I/I = {2 * sigma_vt / overdrive * 100:.2f} % "
        f"a unit, and the {CENTRE}-unit group against the {CENTRE - 1} units below it gives "
        f"sqrt({2 * CENTRE - 1}) times that, {estimate:.3f} of a unit.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--design", default=str(schematic.DESIGN))
    args = parser.parse_args(argv)
    try:
        print(report(args.folder, args.samples, schematic.read(args.design)), end="")
    except (StudyError, model.ModelError, schematic.DesignError, OSError, statistics.StatisticsError) as error:
        print(f"bank_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
