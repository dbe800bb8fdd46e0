"""Runs ladder_tc.sp and prints each segment's resistance beside the hand value."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DECK = Path(__file__).with_name("ladder_tc.sp")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
TEMPERATURES = (-40, 27, 125)
DEVICES = ("high_po", "xhigh_po")

# body coefficients from sky130A/libs.tech/combined/continuous/models_resistors.spice
COEFFICIENTS = {
    # rbody_model: tc1sky130_fd_pr__res_generic_pobody, tc2sky130_fd_pr__res_generic_pobody
    "high_po": (0.514e-3, 0.122e-5),
    # resbody: tc1 = -1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs (2000), tc2 = 2.7e-6
    "xhigh_po": (-2.47e-3, 2.7e-6),
}

RESULT = re.compile(r"^ladder_tc\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


def hand(r27, device, celsius):
    # The body coefficients are applied to the whole segment about 27 C. The heads
    # and the cards' tnom (30 C for high_po, 25 C for xhigh_po) leave about 0.15%.
    tc1, tc2 = COEFFICIENTS[device]
    dt = celsius - 27
    return r27 * (1 + tc1 * dt + tc2 * dt * dt)


def run():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    if not (Path(pdk_root) / LIBRARY).is_file():
        sys.exit(f"{LIBRARY} not found under PDK_ROOT={pdk_root}")
    with tempfile.TemporaryDirectory(prefix="ladder_tc.") as folder:
        deck = Path(folder) / DECK.name
        deck.write_text(DECK.read_text().replace("$PDK_ROOT", pdk_root))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=300)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        sys.exit(f"ngspice exited with {done.returncode}\n{log[-2000:]}")
    return log


def parse(log):
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        sys.exit("ngspice reported errors:\n" + "\n".join(errors))
    # Each result must follow an analysis at its own temperature, so a lost
    # option temp or a failed op cannot pass as a flat resistor.
    values, analysed = {}, None
    for line in log.splitlines():
        found = ANALYSIS.match(line)
        if found:
            try:
                analysed = float(found.group(1))
            except ValueError:
                sys.exit(f"cannot parse: {line!r}")
            continue
        if not line.startswith("ladder_tc"):
            continue
        found = RESULT.match(line)
        if not found:
            sys.exit(f"cannot parse: {line!r}")
        try:
            celsius, *resistances = (float(v) for v in found.groups())
        except ValueError:
            sys.exit(f"cannot parse: {line!r}")
        if analysed is None or not abs(analysed - celsius) <= 1e-6:
            sys.exit(f"result for {celsius} C follows an analysis at {analysed} C")
        if celsius in values or any(not 0 < r < float("inf") for r in resistances):
            sys.exit(f"unexpected result: {line!r}")
        values[celsius] = dict(zip(DEVICES, resistances))
        analysed = None
    missing = [t for t in TEMPERATURES if t not in values]
    extra = sorted(t for t in values if t not in TEMPERATURES)
    if missing or extra:
        sys.exit(f"results missing for {missing} C" if missing else
                 f"results for unexpected temperatures {extra} C")
    return values


def main():
    values = parse(run())
    print(f"{'device':<10}{'T (C)':>7}{'ngspice (kOhm)':>16}{'hand (kOhm)':>13}{'departure (%)':>15}")
    for device in DEVICES:
        r27 = values[27][device]
        for celsius in TEMPERATURES:
            simulated = values[celsius][device]
            expected = hand(r27, device, celsius)
            departure = 100 * (simulated - expected) / expected
            print(f"{device:<10}{celsius:>7}{simulated / 1e3:>16.2f}{expected / 1e3:>13.2f}"
                  f"{departure:>+15.2f}")


if __name__ == "__main__":
    main()
