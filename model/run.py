"""Compile and run the real-number model of Laoquad around the control logic in Icarus."""

import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "ring", "divider", "pfd", "pump_filter", "monitor")

# figures that every case prints, and those of each case
COMMON = ("checks_failed", "assertions_failed", "simulated_us")
REPORT = (
    "locked", "lock_time_us", "band", "band_register", "ratio", "state", "status", "status_locked",
    "loss_of_lock", "reference_lost", "search_done", "calibration_failed", "bad_ratio",
    "preset_entries", "search_runs", "acquire_runs", "ring_restarts", "frequency_error_ppm", "vctrl_v",
    "reference_present",
)
ABSENT = ("absent_state", "absent_reference_present", "absent_reference_lost")
FIGURES = {
    "cold_start": REPORT,
    "ratio_write": REPORT + ("write_state_seen",),
    "ratio_outside": REPORT + ("write_state_seen",),
    "acquire_timeout": REPORT,
    "lose_lock": REPORT + ("loss_of_lock_cleared",),
    "stop_reference": REPORT + (
        "lock_clear_ns", "stopped_status_locked", "stopped_reference_lost", "stopped_loss_of_lock"),
    "refuse_ratio": REPORT,
    "force_band": REPORT,
    "latched_ring": REPORT,
    "absent_reference": REPORT + ABSENT,
    "reset_after_stop": REPORT + ABSENT,
    "band_write": REPORT + ("write_state_seen", "band_changes_outside_preset"),
    "reference_gap": REPORT + ("gap_state_seen",),
    "monitor": REPORT + ("monitor_result", "monitor_phases"),
    "temperature_ramp": REPORT + ("vctrl_lowest_v", "vctrl_highest_v", "temperature_c"),
    "phase_step": (
        "phase_error_start_ns", "detector_locked", "detector_time_us", "final_phase_error_ps", "vctrl_v"),
}

STATES = ("OFF", "BIAS", "PRESET", "SEARCH", "ACQUIRE", "LOCK", "FAIL")


class ModelError(RuntimeError):
    """The model could not be built or run, or left out a figure."""


class ModelAssertion(ModelError):
    """The model ran and one of its assertions failed."""


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = [ROOT / "model" / f"{name}.sv" for name in BLOCKS]
    return [ROOT / "model" / "parameters.sv", *rtl, *model, ROOT / "model" / "laoquad_model.sv"]


def plusargs(parameters):
    arguments = []
    for key, value in sorted(parameters.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {key} is not a finite number: {value!r}")
        arguments.append(f"+{key}={value!r}")
    return arguments


def figures(text):
    """name = number lines of a log; a line whose value is not a number is an error."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*) = (\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise ModelError(f"figure {name} is not finite: {value!r}")
    return found


def judge(text, case):
    """Figures of one run's log; raises on an assertion failure or a missing figure."""
    failed = [line for line in text.splitlines() if line.startswith("ASSERTION FAILED")]
    if failed:
        raise ModelAssertion("; ".join(failed[:3]))
    found = figures(text)
    missing = [name for name in COMMON + FIGURES[case] if name not in found]
    if missing:
        raise ModelError(f"case {case} printed no {', '.join(missing)}")
    if found["assertions_failed"]:
        raise ModelAssertion(f"case {case} counted {found['assertions_failed']:g} assertion failures")
    return found


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "laoquad.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), *map(str, sources())]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"iverilog not found: {error}") from None
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed in {folder}: {(done.stdout + done.stderr).strip()[:2000]}")
    return target


def run_model(folder, parameters, case, compiled=None):
    """Run one case of the model in folder with parameters (SI units, names as the model reads
    them) and return its figures. The parameters are written to folder/parameters.json and passed
    on the command line. The phase step writes its phase error to folder/phase_error.txt."""
    if case not in FIGURES:
        raise ModelError(f"unknown case {case}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = (Path(compiled) if compiled else compile_model(folder)).resolve()
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
    saved = json.loads((folder / "parameters.json").read_text())
    command = ["vvp", "-n", str(target), f"+case={case}", *plusargs(saved)]
    if case == "phase_step":
        command.append(f"+phase_file={folder / 'phase_error.txt'}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise ModelError(f"vvp not found: {error}") from None
    text = done.stdout + done.stderr
    (folder / f"{case}.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text:
        raise ModelError(f"model failed in {folder} (exit {done.returncode}): {text.strip()[-2000:]}")
    return judge(text, case)


def phase_errors(path):
    """(reference edge time s, fb less reference s) rows of a phase step's file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected two numbers, got {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise ModelError(f"{path} holds no phase errors")
    return rows
