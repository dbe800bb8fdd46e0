"""C-V sweep of the MOS capacitor over corners, with the well at vdd and at vss."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from primitives import build, mos_capacitor  # noqa: E402

import batch  # noqa: E402

DECK = Path(__file__).with_name("cv.sp")
INSTANCES = ROOT / "primitives" / "instances.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff")
WELLS = ("vdd", "vss")
VDD = 3.3
STEP = 0.05
POINTS = 73
REPORT_AT = (0.0, 1.65, 3.3)
PARALLEL = 3
TIMEOUT = 300

# oxide of the g5v0d10v5 pfet
# toxe = 1.175E-8 and epsrox = 3.9 in every bin (phv_model.*) of sky130_fd_pr__pfet_g5v0d10v5,
# sky130A/libs.tech/combined/continuous/models_fet.spice under $PDK_ROOT
TOXE = 1.175e-8
EPSROX = 3.9
EPSILON0 = 8.8541878128e-12

# comparison point: well at vdd, gate at 0 V, so Vgs = -3.3 V against Vth near -1 V
HAND_WELL = "vdd"
HAND_GATE = 0.0


class CvError(RuntimeError):
    pass


def hand_capacitance(width, length, fingers):
    """Plate capacitance C_ox W L n in farads, with W and L in um."""
    return EPSROX * EPSILON0 / TOXE * (width * 1e-6) * (length * 1e-6) * fingers


def geometry(instances=INSTANCES):
    """Width, length and fingers of the signed-off capacitor instances, by well."""
    out = {}
    for well in WELLS:
        name = f"mos_capacitor_{well}"
        try:
            params = build.read_instance(instances, name, "mos_capacitor")
        except build.InstanceError as error:
            raise CvError(str(error)) from None
        if params["well"] != well:
            raise CvError(f"{instances}: {name} has its well at {params['well']}, not at {well}")
        out[well] = {key: params[key] for key in ("width", "length", "fingers")}
    return out


def subcircuits(sizes):
    return "".join(mos_capacitor.core(f"mos_capacitor_{well}_core", well=well, **sizes[well])[1].text()
                   for well in WELLS)


def deck(corner):
    text = DECK.read_text()
    pattern = re.compile(r"^(\.lib\s+\S*sky130\.lib\.spice\s+)tt\s*$", re.MULTILINE)
    text, count = pattern.subn(lambda m: m.group(1) + corner, text)
    if count != 1:
        raise CvError(f"{DECK}: expected one .lib line for corner tt, found {count}")
    return text


def check_log(text, points=POINTS):
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if errors:
        raise CvError("ngspice reported: " + "; ".join(errors[:5]))
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if len(temps) != points:
        raise CvError(f"ngspice ran {len(temps)} analyses, expected {points}")
    try:
        off = [t for t in temps if not abs(float(t) - 27.0) <= 1e-6]
    except ValueError:
        raise CvError(f"cannot parse the analysis temperatures {sorted(set(temps))}") from None
    if off:
        raise CvError(f"ngspice ran at TEMP = {sorted(set(temps))}, expected 27")


def parse_cv(path, points=POINTS, step=STEP):
    """Gate voltage and capacitance by well from an ngspice wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise CvError(f"{path}: ngspice wrote no output")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["vg", "c_vdd", "c_vss"]:
        raise CvError(f"{path}: header is not 'vg c_vdd c_vss'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append([float(f) for f in fields])
        except ValueError:
            raise CvError(f"{path}:{number}: cannot parse {line!r}") from None
    data = np.array(rows).reshape(-1, 3)
    if len(data) != points:
        raise CvError(f"{path}: {len(data)} points, expected {points}")
    if not np.all(np.isfinite(data)):
        raise CvError(f"{path}: values that are not finite")
    if not np.allclose(data[:, 0], np.arange(points) * step, atol=1e-9):
        raise CvError(f"{path}: gate voltages are not the 0 to {(points - 1) * step:g} V grid")
    if np.any(data[:, 1:] <= 0):
        raise CvError(f"{path}: capacitance that is not positive")
    return {"vg": data[:, 0], "vdd": data[:, 1], "vss": data[:, 2]}


def run_corner(corner, run_dir, sizes):
    """Runs the deck for one corner in its own folder and returns the parsed sweep."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CvError("PDK_ROOT is not set")
    if not (Path(pdk_root) / MODELS).is_file():
        raise CvError(f"no {MODELS} under PDK_ROOT={pdk_root}")
    folder = Path(run_dir) / corner
    folder.mkdir(parents=True)
    (folder / "cap.spice").write_text(subcircuits(sizes))
    (folder / "cv.sp").write_text(deck(corner))
    try:
        log = batch.run(folder, "cv.sp", TIMEOUT)
    except batch.NgspiceError as error:
        raise CvError(f"{corner}: {error}") from None
    try:
        check_log(log.read_text())
        return parse_cv(folder / "cv.dat")
    except CvError as error:
        raise CvError(f"{corner}: {error}") from None


def summarize(vg, c):
    at = {}
    for v in REPORT_AT:
        index = np.flatnonzero(np.isclose(vg, v, atol=1e-6))
        if len(index) != 1:
            raise CvError(f"no sweep point at {v} V")
        at[v] = c[index[0]]
    swing = c[vg <= VDD + 1e-6]
    return {"at": at, "min": swing.min(), "max": swing.max(), "v_min": vg[np.argmin(swing)],
            "flatness": (swing.max() - swing.min()) / swing.mean()}


def source_state():
    def git(*args):
        try:
            return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                                  check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            return None
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changes = git("status", "--porcelain", "--", "primitives", "benches")
    return commit, "unknown" if changes is None else ("uncommitted changes" if changes else "clean")


def report(results, sizes):
    header = ["corner", "well", "c_0v_ff", "c_1v65_ff", "c_3v3_ff", "c_min_ff", "vg_at_min_v",
              "c_max_ff", "flatness"]
    summaries = {(corner, well): summarize(sweep["vg"], sweep[well])
                 for corner, sweep in results.items() for well in WELLS}
    rows = [[corner, well, *(f"{s['at'][v] * 1e15:.3f}" for v in REPORT_AT),
             f"{s['min'] * 1e15:.3f}", f"{s['v_min']:.2f}", f"{s['max'] * 1e15:.3f}",
             f"{s['flatness']:.3f}"] for (corner, well), s in summaries.items()]
    csv = "\n".join(",".join(r) for r in [header] + rows) + "\n"
    widths = [max(len(r[i]) for r in [header] + rows) for i in range(len(header))]
    lines = ["  ".join(cell.rjust(w) for cell, w in zip(r, widths)) for r in [header] + rows]
    lines.append("")
    for corner in results:
        best = min(WELLS, key=lambda well: summaries[corner, well]["flatness"])
        lines.append(f"{corner}: well at {best} is flattest over 0 to {VDD} V")
    hand = hand_capacitance(**sizes[HAND_WELL])
    if "tt" in results:
        sweep = results["tt"]
        simulated = summarize(sweep["vg"], sweep[HAND_WELL])["at"][HAND_GATE]
        lines.append(f"hand C_ox W L n = {hand * 1e15:.3f} fF, tt well at {HAND_WELL} gate "
                     f"{HAND_GATE:g} V (strong inversion) = {simulated * 1e15:.3f} fF, "
                     f"ratio {simulated / hand:.3f}")
    commit, state = source_state()
    lines.append(f"commit {commit}, primitives and benches {state}")
    return csv, "\n".join(lines) + "\n"


def publish(path, text):
    """Replaces a summary in one step, so that concurrent runs never leave a mixed file."""
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", default=str(ROOT / "build" / "cv"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=time.strftime("run-%Y%m%d-%H%M%S-"), dir=out))
    try:
        sizes = geometry()
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {c: pool.submit(run_corner, c, run_dir, sizes)
                       for c in dict.fromkeys(args.corners)}
            failures = []
            results = {}
            for corner, future in futures.items():
                try:
                    results[corner] = future.result()
                except CvError as error:
                    failures.append(str(error))
        if failures:
            raise CvError("\n".join(failures))
        csv, text = report(results, sizes)
    except (CvError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"cv: {error}", file=sys.stderr)
        print(f"cv: run folder {run_dir}", file=sys.stderr)
        return 1
    text += f"run folder {run_dir.relative_to(out)}\n"
    print(text, end="")
    for name, body in (("summary.csv", csv), ("summary.txt", text)):
        (run_dir / name).write_text(body)
        publish(out / name, body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
