import json
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dac_settle_post  # noqa: E402
import levels_post  # noqa: E402
import measure  # noqa: E402
import sampler_track_post  # noqa: E402
from model import fit, sar_model  # noqa: E402
from model.sar_model import ModelError  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILED_RUN = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*Error\b", re.MULTILINE | re.IGNORECASE)
DEFAULT_SEED = 1
SINE_SAMPLES = 2048
SINE_CYCLES = 1019


class BenchError(RuntimeError):
    pass


# DECKS
def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def inline(lines, root, depth=0):
    """Deck lines with every relative .include replaced by the file's text."""
    result = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            if depth > 4:
                raise BenchError(f"includes nested too deep at {line}")
            path = root / match.group(1)
            if not path.exists():
                raise BenchError(f"missing include {path}")
            result += inline(path.read_text().splitlines(), root, depth + 1)
        else:
            result.append(line)
    return result


def kit_cells(body, netlist):
    """Definitions of the kit's standard cells that the deck names and the netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE))
    wanted = sorted(set(re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", body)) - defined)
    if not wanted:
        return ""
    library = (Path(os.environ["PDK_ROOT"]) / STDCELLS).read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.MULTILINE | re.DOTALL)
        if not match:
            raise BenchError(f"no kit cell {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def compose(deck, header, netlist_path, root):
    lines = (root / deck).read_text().splitlines()
    body = "\n".join(inline(lines[1:], root)).replace("$ROOT", str(root))
    netlist = Path(netlist_path).read_text()
    return "\n".join([lines[0], header, f".include {netlist_path}", kit_cells(body, netlist), body]) + "\n"


RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPED = threading.Event()


def stop_running():
    """Kill the runs still going, and any started later, when one of the others has failed."""
    with RUNNING_LOCK:
        STOPPED.set()
        for process in RUNNING:
            process.kill()


def run_deck(name, deck, post=None):
    """Run one block deck at this corner in its own folder; return its folder and figures."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    (folder / "run.sp").write_text(compose(deck, header, os.environ["SIGNOFF_NETLIST"], ROOT))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        with RUNNING_LOCK:
            RUNNING.add(process)
            if STOPPED.is_set():
                process.kill()
        # wait4 gives this run's own CPU time while another run goes on beside it.
        _, status, usage = os.wait4(process.pid, 0)
        with RUNNING_LOCK:
            RUNNING.discard(process)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text()
    failure = next((line.strip() for line in text.splitlines() if FAILED_RUN.search(line)), None)
    if process.returncode != 0 or failure:
        raise BenchError(f"{name}: ngspice exited with {process.returncode}"
                         f"{': ' + failure if failure else ''}; see {folder / 'run.log'}")
    figures = fit.figures_in(text)
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{name}: {post} failed: {result.stderr.strip()}")
        figures.update(fit.figures_in(result.stdout))
    print(f"{name}: {cpu:.0f} s of CPU", file=sys.stderr)
    return folder, figures


# PARAMETERS
def msb_settle(data, vref):
    """Settling time of the one MSB trial of the model's run to a quarter of vref's LSB, and its step."""
    time, top, sample = data[:, 0], data[:, 1], data[:, 2]
    edges = dac_settle_post.falling_edges(time, sample)
    if len(edges) != 1:
        raise BenchError(f"the settling run has {len(edges)} falls of sample, expected one")
    step = top[-1] - measure.value_at(time, top, edges[0])
    return measure.settle_time(time, top, edges[0], vref / sar_model.CODES / 4), step


def sampled_offset(offset):
    """The offset run's own figures, printed again for the converter's sampled-offset row."""
    return [(f"sampled_{name}", fit.figure(offset, name, "the offset run"))
            for name in ("offset_lsb", "offset_mv", "offset_abs_lsb", "injection_mv")]


def block_parameters():
    """The model's parameters at this corner, and the offset run's own figures."""
    vref = float(os.environ["SIGNOFF_VREF"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cap_corner = os.environ["SIGNOFF_CAP"]

    _, weights = run_deck("cdac_weights", "benches/cdac_weights.sp")
    _, hold = run_deck("droop_hold", "benches/droop_hold.sp")
    shares = fit.line_shares(weights, fit.figure(hold, "lsb_attenuation", "the hold run"))

    _, offset = run_deck("offset", "benches/offset.sp")
    _, noise = run_deck("comparator_noise", "benches/comparator_noise.sp", "benches/comparator_noise_post.py")

    folder, _ = run_deck("sampler_track", "benches/sampler_track.sp")
    track = measure.read_wrdata(folder / "track.dat", columns=1 + sar_model.LINES)
    levels, delays = fit.tracking_table(sampler_track_post.delays(track), vref)

    folder, settle = run_deck("model_settle", "benches/model_settle.sp")
    data = measure.read_wrdata(folder / "settle.dat", columns=2)
    settle_s, step = msb_settle(data, vref)
    holdoff = fit.figure(settle, "holdoff_ns", "the settling run") * 1e-9
    tau = fit.settle_tau(settle_s, holdoff, step, vref)

    parameters = sar_model.Parameters(
        corner=os.environ["SIGNOFF_CORNER"],
        vref=vref,
        temperature_c=float(os.environ["SIGNOFF_TEMP"]),
        shares=shares,
        offset_v=fit.fit_offset(fit.figure(offset, "offset_lsb", "the offset run"), shares, vref),
        comparator_noise_v=fit.figure(noise, "noise_uv_rms", "the noise run") * 1e-6,
        top_capacitance_f=fit.capacitance_on(netlist, "vtop", cap_corner),
        vcmh_capacitance_f=fit.capacitance_on(netlist, "vcmh", cap_corner),
        track_levels_v=levels,
        track_delays_s=delays,
        settle_tau_s=tau,
        trial_time_s=fit.trial_time(holdoff),
        supply_coupling=fit.supply_coupling(fit.figure(hold, "hold_shift_mv", "the hold run")),
    )
    return parameters, sampled_offset(offset)


# The converter's configuration runs the levels deck at the model's three corners for its own rows.
# signoff empties its output folder at the start of each run and gives each run a folder
# spec/BENCH/CORNER, so a finished levels run beside this one in that folder is this sign-off's own.
LEVELS_POLL_S = 20


def sibling_levels_folder():
    """The folder of the levels bench's run at this corner in the same sign-off run."""
    own = Path(os.environ["SIGNOFF_DIR"])
    return own.parent.parent / "levels" / own.name


def ngspice_running_in(folder):
    """Whether an ngspice process works in this folder (Linux /proc)."""
    target = folder.resolve()
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and (entry / "cwd").resolve() == target:
                return True
        except OSError:
            continue
    return False


def levels_run_state(folder):
    """'absent', 'failed', 'ended' (cleanly, with its data) or 'going', from the run's log."""
    log = folder / "run.log"
    if not log.exists():
        return "absent"
    text = log.read_text(errors="replace")
    if FAILED_RUN.search(text):
        return "failed"
    if "Total analysis time" in text and (folder / "levels.dat").exists():
        return "ended"
    return "going"


def finished_levels_data(folder, running=ngspice_running_in, poll_s=LEVELS_POLL_S):
    """The levels data of that run once it has ended cleanly; None if it is absent or failed."""
    while True:
        state = levels_run_state(folder)
        if state == "going" and not running(folder):
            # Look once more: the run may have ended between the two looks.
            state = levels_run_state(folder)
            if state == "going":
                return None
        if state != "going":
            return folder / "levels.dat" if state == "ended" else None
        if STOPPED.wait(poll_s):
            return None


def transistor_codes():
    """Codes of the levels deck at this corner: the levels bench's run where this sign-off has one
    running or ended cleanly, else a run of its own."""
    data_path = finished_levels_data(sibling_levels_folder())
    if data_path is None:
        folder, _ = run_deck("levels", "benches/levels.sp")
        data_path = folder / "levels.dat"
    else:
        print(f"levels: the codes of {data_path}", file=sys.stderr)
    data = measure.read_wrdata(data_path, columns=levels_post.BITS + 1)
    codes = levels_post.read_codes(data, float(os.environ["SIGNOFF_VDD"]))
    if None in codes:
        raise BenchError(f"the levels run gave no word for level {levels_post.LEVELS[codes.index(None)]}")
    return codes


# FIGURES
def main(arguments):
    if arguments:
        raise BenchError(f"unknown arguments {' '.join(arguments)}; the bench takes none")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VREF",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CAP", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text.strip() else DEFAULT_SEED

    # The wait for the levels bench's run, or the bench's own levels run, goes on beside the block runs.
    levels_run = {}

    def levels_thread():
        try:
            levels_run["codes"] = transistor_codes()
        except (BenchError, measure.MeasureError, OSError, ValueError) as error:
            levels_run["error"] = error

    thread = threading.Thread(target=levels_thread)
    thread.start()
    try:
        parameters, offset_figures = block_parameters()
    except BaseException:
        stop_running()
        raise
    finally:
        thread.join()
    if "error" in levels_run:
        raise levels_run["error"]
    path = Path(os.environ["SIGNOFF_DIR"]) / "model_parameters.json"
    path.write_text(parameters.to_json())
    parameters = sar_model.load_parameters(path)
    transistor = levels_run["codes"]

    # Sine near Nyquist with noise, and the static linearity without
    vin, slope, frequency = sar_model.coherent_sine(parameters, SINE_SAMPLES, SINE_CYCLES)
    codes = sar_model.convert(parameters, vin, slope, seed=seed)
    sndr = sar_model.sndr_db(codes, SINE_CYCLES)
    dnl, inl = sar_model.linearity(parameters)

    # The transistors are noiseless in a transient, so the model's codes here carry no noise.
    centres = (np.array(levels_post.LEVELS) + 0.5) * parameters.vref / sar_model.CODES
    model_codes = sar_model.convert(parameters, centres)
    agreement = max(abs(int(a) - int(b)) for a, b in zip(model_codes, transistor))

    lsb = parameters.lsb
    spread = np.ptp(np.asarray(parameters.track_delays_s), axis=1).max()
    for name, value in [
            ("attenuation", parameters.attenuation),
            ("comparator_offset_lsb", parameters.offset_v / parameters.attenuation / lsb),
            ("comparator_noise_lsb", parameters.comparator_noise_v / parameters.attenuation / lsb),
            ("ktc_noise_lsb", parameters.top_plate_noise_v() / parameters.attenuation / lsb),
            ("top_capacitance_pf", parameters.top_capacitance_f * 1e12),
            ("vcmh_capacitance_pf", parameters.vcmh_capacitance_f * 1e12),
            ("tracking_spread_ns", spread * 1e9),
            ("settle_tau_ns", parameters.settle_tau_s * 1e9),
            ("supply_coupling_mv_per_v", parameters.supply_coupling * 1e3),
            ("sine_khz", frequency * 1e-3),
            ("sndr_db", sndr),
            ("enob", sar_model.enob(sndr)),
            ("inl_lsb", float(np.abs(inl).max())),
            ("dnl_lsb", float(np.abs(dnl).max())),
            ("agreement_lsb", agreement),
            ("noise_seed", seed),
            *offset_figures,
            ("cpu_s", children_cpu())]:
        measure.print_figure(name, value)
    record = {"corner": os.environ["SIGNOFF_CORNER"], "vref": parameters.vref, "bits": sar_model.BITS,
              "sample_rate_hz": sar_model.SAMPLE_RATE, "input_hz": frequency, "noise_seed": seed,
              "codes": [int(code) for code in codes],
              "transitions_v": [float(level) for level in sar_model.transitions(parameters)]}
    (Path(os.environ["SIGNOFF_DIR"]) / "model_record.json").write_text(json.dumps(record))
    print("model codes      " + " ".join(str(int(code)) for code in model_codes))
    print("transistor codes " + " ".join(str(int(code)) for code in transistor))
    print("note: " + sar_model.NOISE_NOTE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ModelError, measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
