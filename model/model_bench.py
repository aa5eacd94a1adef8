#!/usr/bin/env python3
"""Model bench: block benches at one corner, the model's parameters from them, and its calibration.

Run by signoff as a command bench, once for each corner. It simulates the block benches and the
whole circuit through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, writes the model's
parameters, runs the real-number model with rtl/sar_cal.sv in Icarus, and prints code_error (the
model's final trim code against the transistors') with every parameter. Any failed simulation,
error line or missing figure exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Block benches and the figures that each must print
BENCHES = {
    "top": ["code"],
    "untrimmed": ["offset_mv", "trim_step_mv", "zero_code"],
    "dac_neutral": ["dac_neutral_code"],
    "closed_loop": ["gain_db", "bw_khz"],
    "swing": ["high_drop_v", "low_drop_v"],
    "short": ["source_ma", "sink_ma"],
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# ngspice's own errors and failed measures; a gmin-stepping warning that source stepping
# recovers from is not one
ERROR = re.compile(r"^\s*error\b|\bmeas\w*\b.*\bfailed\b|out of interval|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


def parse_figures(text, expected, source):
    """Figures printed as "name = number"; an error line, a garbled or missing figure raises."""
    figures = {}
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError(f"{source}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} is {value}")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return figures


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(lines, root, supplied):
    """Inline .include lines (with $ROOT), dropping subcircuits that the netlist supplies."""
    out = []
    skipping = False
    for line in lines:
        if skipping:
            skipping = not ENDS.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in supplied:
            skipping = True
            continue
        include = INCLUDE.match(line)
        if include:
            path = Path(include.group(1).strip("\"'").replace("$ROOT", str(root)))
            if not path.is_file():
                raise BenchError(f"included file missing: {path}")
            out += expand(path.read_text().splitlines(), root, supplied)
            continue
        out.append(line.replace("$ROOT", str(root)))
    return out


def assemble(deck, header, netlist, root):
    lines = Path(deck).read_text().splitlines()
    supplied = subckt_names(Path(netlist).read_text())
    body = expand(lines[1:], root, supplied)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_bench(name, folder, header, netlist):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(assemble(ROOT / "benches" / f"{name}.sp", header, netlist, ROOT))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}")
    return parse_figures(result.stdout, BENCHES[name], name)


def parameters(figures, vdd):
    """The model's parameters, each from one block bench figure."""
    untrimmed = figures["untrimmed"]
    neutral = figures["dac_neutral"]["dac_neutral_code"]
    step = untrimmed["trim_step_mv"]
    if step <= 0:
        raise BenchError(f"untrimmed: trim step {step} mV does not rise with the code")
    return {
        "VDD_V": vdd,
        "OFFSET_OWN_MV": untrimmed["offset_mv"] - step * (32 - neutral),
        "TRIM_STEP_MV": step,
        "DAC_NEUTRAL_CODE": neutral,
        "GAIN_VV": 10 ** (figures["closed_loop"]["gain_db"] / 20),
        "BANDWIDTH_KHZ": figures["closed_loop"]["bw_khz"],
        "HIGH_DROP_V": figures["swing"]["high_drop_v"],
        "LOW_DROP_V": figures["swing"]["low_drop_v"],
        "SOURCE_LIMIT_MA": figures["short"]["source_ma"],
        "SINK_LIMIT_MA": figures["short"]["sink_ma"],
    }


def run_model(params, folder):
    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    (work / "parameters.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in params.items()))
    overrides = [f"-Perrand_stim_cal_tb.{key}={value:.9g}" for key, value in params.items()]
    sources = [str(ROOT / "model" / "errand_stim_rnm.sv"), str(ROOT / "model" / "calibrate_tb.sv"),
               str(ROOT / "rtl" / "sar_cal.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "errand_stim_cal_tb", *overrides,
                                  "-o", "model.vvp", *sources],
                                 cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compile_run.returncode != 0:
        (work / "run.log").write_text(compile_run.stdout)
        raise BenchError(f"model: iverilog exited {compile_run.returncode}")
    result = subprocess.run(["vvp", "-n", "model.vvp"], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "run.log").write_text(compile_run.stdout + result.stdout)
    if result.returncode != 0:
        raise BenchError(f"model: vvp exited {result.returncode}")
    return parse_figures(result.stdout, ["model_code", "model_offset_mv", "model_cal_time_us"], "model")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"error: the corner's environment is incomplete: {missing}")
        return 1
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "spice" / ".spiceinit").write_text(SPICEINIT)

    # The whole circuit takes longest, so it starts first beside the block benches
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(run_bench, name, folder, header, netlist) for name in BENCHES}
            figures = {name: job.result() for name, job in jobs.items()}
        params = parameters(figures, vdd)
        model = run_model(params, folder)
    except BenchError as failure:
        print(f"error: {failure}")
        return 1

    transistor_code = figures["top"]["code"]
    if transistor_code != round(transistor_code) or not 0 <= transistor_code <= 63:
        print(f"error: top printed code {transistor_code}")
        return 1
    print(f"code_error = {abs(model['model_code'] - transistor_code):g}")
    print(f"transistor_code = {transistor_code:g}")
    print(f"model_code = {model['model_code']:g}")
    print(f"offset_code32_mv = {figures['untrimmed']['offset_mv']:.6g}")
    print(f"zero_code = {figures['untrimmed']['zero_code']:.6g}")
    for key, value in params.items():
        print(f"{key.lower()} = {value:.6g}")
    print(f"model_offset_mv = {model['model_offset_mv']:.6g}")
    print(f"model_cal_time_us = {model['model_cal_time_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
