# ------------------------------------------------------------------
# bench.py : model parameters and agreement at one corner
# ------------------------------------------------------------------
"""Run as the model bench: python3 -m model.bench (from the project root,
with signoff's SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set)."""

import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import asdict

import numpy as np

from model.equations import Drive, Loop, Parameters, step_response
from model import measure

# ==================================================================
# Bench set-up
# ==================================================================
V_LOW     = 1.15
V_HIGH    = 2.15
V_MID     = 1.65
C_LOAD    = 2e-12
T_EDGE    = 1e-9
T_STEP    = 100e-9      # first edge
T_HOLD    = 2.2e-6      # as the settling bench, so the same tail is seen
T_RAMP    = 100e-9      # drive ramp, slow against the internal lag
BAND      = 1e-3
NOISE_LOW = 1e3
NOISE_HIGH = 10e6
NGSPICE_TIMEOUT = 1800
LEVELS    = (("low", V_LOW), ("mid", V_MID), ("high", V_HIGH))

HEAD = """\
PECFA model bench, {part}
.include {header}
.include {netlist}

* bench current
vbs    bsup   0      {{vdd}}
iref   bref   0      10u
xbr    bref   bref   bsup   bsup   sg13_hv_pmos w=4u l=1u
xbm    ibias  bref   bsup   bsup   sg13_hv_pmos w=4u l=1u

* supply and power-down
vdd    vdd    0      {{vdd}}
vpd    pdin   0      dc 0
rpd    pdin   pd     100
"""

# op for the systematic offset, loop gain by voltage and current
# injection that keep the loop closed, input-referred noise
SMALL = """\
vin    in     0      dc {v_mid} ac 1
rin    in     inp    100
vprobe inn    out    dc 0 ac 0
iprobe 0      inn    dc 0 ac 0
xdut   vdd    0      ibias  pd     inp    inn    out    pecfa
cl     out    0      {c_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vos_v = v(out) - v(inp)
echo "vos_v = $&vos_v"

alter vin acmag = 0
{loops}
alter vin dc = {v_mid}
alter iprobe acmag = 0
alter vin acmag = 1
noise v(out) vin dec 20 {noise_low} {noise_high} 1
setplot previous
let freq = real(frequency)
let density = inoise_spectrum
wrdata noise.dat freq density
echo "small_done = 1"
.endc
.end
"""

# unity-gain step with the output current read in series with the load
STEP = """\
vbase  base   0      dc {v_low}
vin    in     base   dc 0 pwl(0 0 {t0} 0 {t0e} {swing} {t1} {swing} {t1e} 0)
rin    in     inp    100
xdut   vdd    0      ibias  pd     inp    out    out    pecfa
vcl    out    load   0
cl     load   0      {c_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vcl)

alter vbase dc = {v_low}
op
let final_low = v(out)
echo "final_low = $&final_low"
alter vbase dc = {v_high}
op
let final_high = v(out)
echo "final_high = $&final_high"

alter vbase dc = {v_low}
tran 0.1n {t_stop} 0 0.1n
let vout = v(out)
let iload = i(vcl)
wrdata {name}.dat vout iload
echo "step_done = 1"
.endc
.end
"""


# output held at the start level of each step while the input ramps
# away by the full step, so the drive current is read against the error
DRIVE = """\
vin    in     0      dc {v_start} pwl(0 {v_start} {t0} {v_start} {t_ramp} {v_end})
rin    in     inp    100
vhold  out    0      dc {v_start}
xdut   vdd    0      ibias  pd     inp    out    out    pecfa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) i(vhold)
tran 0.05n {t_stop} 0 0.05n
let error = v(inp) - {v_start}
let drive = i(vhold)
wrdata {name}.dat error drive
echo "drive_done = 1"
.endc
.end
"""


LOOP = """\
alter vin dc = {level}
alter iprobe acmag = 0
alter vprobe acmag = 1
ac dec 40 1 10g
let tv = -v(out) / v(inn)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 10g
let ti = i(vprobe) / (1 - i(vprobe))
let tv_copy = {{$voltage_plot}}.tv
let loop_gain = (tv_copy * ti - 1) / (tv_copy + ti + 2)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
let freq = real(frequency)
wrdata loop_{tag}.dat freq loop_re loop_im
"""


class BenchError(Exception):
    pass


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for bad in ("Error", "error:", "transient op", "Timestep too small", "singular matrix"):
        if bad in text:
            raise BenchError(f"{name}: '{bad}' in {log}")
    return log


def step_deck(head, name, c_load, v_low, v_high, t_hold):
    t0, t1 = T_STEP, T_STEP + t_hold
    return head.format(part=name) + STEP.format(
        v_low=v_low, v_high=v_high, swing=v_high - v_low, t0=t0, t0e=t0 + T_EDGE, t1=t1,
        t1e=t1 + T_EDGE, t_stop=t1 + t_hold, c_load=c_load, name=name)


# ==================================================================
# Transistor runs
# ==================================================================
def simulate(folder, header, netlist):
    head = HEAD.replace("{header}", header).replace("{netlist}", netlist)
    figures = {}

    loops = "".join(LOOP.format(level=level, tag=tag) for tag, level in LEVELS)
    log = run_deck(folder, "small", head.format(part="small signal") + SMALL.format(
        v_mid=V_MID, c_load=C_LOAD, loops=loops, noise_low=NOISE_LOW / 10, noise_high=1e8))
    figures.update(measure.read_figures(log, ["vos_v", "small_done"]))
    loops = {tag: measure.read_wrdata(os.path.join(folder, f"loop_{tag}.dat"),
                                      ["freq", "loop_re", "loop_im"]) for tag, _ in LEVELS}
    noise = measure.read_wrdata(os.path.join(folder, "noise.dat"), ["freq", "density"])

    drive = {}
    for name, v_start, v_end in (("drive_up", V_LOW, V_HIGH), ("drive_down", V_HIGH, V_LOW)):
        log = run_deck(folder, name, head.format(part=name) + DRIVE.format(
            v_start=v_start, v_end=v_end, t0=T_STEP, t_ramp=T_STEP + T_RAMP,
            t_stop=T_STEP + T_RAMP + 20e-9, name=name))
        measure.read_figures(log, ["drive_done"])
        drive[name] = measure.read_wrdata(os.path.join(folder, name + ".dat"),
                                          ["time", "error", "drive"])

    log = run_deck(folder, "step", step_deck(head, "step", C_LOAD, V_LOW, V_HIGH, T_HOLD))
    finals = measure.read_figures(log, ["final_low", "final_high", "step_done"])
    step = measure.read_wrdata(os.path.join(folder, "step.dat"), ["time", "vout"])
    return figures["vos_v"], loops, noise, drive, step, finals


# ==================================================================
# Model parameters and agreement
# ==================================================================
def parameters(vos, loops, noise, drive):
    poles = {tag: measure.loop_poles(data["freq"], data["loop_re"] + 1j * data["loop_im"])
             for tag, data in loops.items()}

    def loop(tag):
        return Loop(a0=poles[tag]["a0"], gbw_hz=poles[tag]["a0"] * poles[tag]["f1_hz"],
                    p2_hz=poles[tag]["f2_hz"])

    grid = np.linspace(0, V_HIGH - V_LOW, 201)
    currents = {}
    for name, sign in (("drive_up", 1), ("drive_down", -1)):
        data = drive[name]
        errors, current = measure.drive_characteristic(
            data["time"], data["error"], data["drive"], T_STEP, T_STEP + T_RAMP + 20e-9, sign)
        currents[name] = np.interp(grid, errors, current)
        currents[name][-1] = current[-1]
    white, corner = measure.noise_fit(noise["freq"], noise["density"], NOISE_LOW, NOISE_HIGH)
    params = Parameters(rise=loop("high"), fall=loop("low"),
                        drive=Drive(grid, currents["drive_up"], currents["drive_down"]),
                        c_load_f=C_LOAD, vos_v=vos, en_white=white, f_corner=corner)
    params.check()
    return params, poles


def transistor_settling(step, finals):
    t0, t1 = T_STEP, T_STEP + T_HOLD
    return {
        "rise": measure.settling_time(step["time"], step["vout"], finals["final_high"], BAND, t0, t1),
        "fall": measure.settling_time(step["time"], step["vout"], finals["final_low"], BAND, t1, t1 + T_HOLD),
    }


def model_settling(params, window=400e-9):
    time, out = step_response(params, [V_LOW, V_HIGH], [V_HIGH, V_LOW], T_EDGE, window)
    settled = {}
    for column, (edge, target) in enumerate((("rise", V_HIGH), ("fall", V_LOW))):
        final = params.final_value(target, edge == "rise")
        settled[edge] = measure.settling_time(time, out[:, column], final, BAND, 0.0, window)
    return settled


def to_json(params, poles, transistor, model):
    return {
        "rise": asdict(params.rise), "fall": asdict(params.fall),
        "drive": {"error_v": params.drive.error_v.tolist(), "source_a": params.drive.source_a.tolist(),
                  "sink_a": params.drive.sink_a.tolist()},
        "c_load_f": params.c_load_f, "vos_v": params.vos_v, "en_white": params.en_white,
        "f_corner": params.f_corner, "poles": poles,
        "transistor_ns": {edge: value / 1e-9 for edge, value in transistor.items()},
        "model_ns": {edge: value / 1e-9 for edge, value in model.items()},
    }


def from_json(data):
    drive = data["drive"]
    return Parameters(rise=Loop(**data["rise"]), fall=Loop(**data["fall"]),
                      drive=Drive(np.array(drive["error_v"]), np.array(drive["source_a"]),
                                  np.array(drive["sink_a"])),
                      c_load_f=data["c_load_f"], vos_v=data["vos_v"], en_white=data["en_white"],
                      f_corner=data["f_corner"])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    shutil.copy(os.path.join(kit, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    os.environ["PDK"] = "ihp-sg13g2"

    try:
        vos, loops, noise, drive, step, finals = simulate(folder, header, netlist)
        params, poles = parameters(vos, loops, noise, drive)
        transistor = transistor_settling(step, finals)
        model = model_settling(params)
        error, edge = measure.error_pct(model, transistor)
    except (BenchError, measure.MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "params.json"), "w") as handle:
        json.dump(to_json(params, poles, transistor, model), handle, indent=1)

    mid = poles["mid"]
    figures = [
        ("a0_db",           20 * math.log10(mid["a0"])),
        ("ugf_mhz",         mid["ugf_hz"] / 1e6),
        ("pm_deg",          mid["pm_deg"]),
        ("gbw_rise_mhz",    params.rise.gbw_hz / 1e6),
        ("gbw_fall_mhz",    params.fall.gbw_hz / 1e6),
        ("p2_rise_mhz",     params.rise.p2_hz / 1e6),
        ("p2_fall_mhz",     params.fall.p2_hz / 1e6),
        ("i_rise_ua",       params.drive.i_rise / 1e-6),
        ("i_fall_ua",       params.drive.i_fall / 1e-6),
        ("slew_rise_v_us",  params.slew(True) / 1e6),
        ("slew_fall_v_us",  params.slew(False) / 1e6),
        ("vos_sys_mv",      params.vos_v / 1e-3),
        ("en_white_nv",     params.en_white / 1e-9),
        ("f_corner_khz",    params.f_corner / 1e3),
        ("rise_tr_ns",      transistor["rise"] / 1e-9),
        ("fall_tr_ns",      transistor["fall"] / 1e-9),
        ("rise_model_ns",   model["rise"] / 1e-9),
        ("fall_model_ns",   model["fall"] / 1e-9),
        ("error_pct",       error),
    ]
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    print(f"model: worst edge {edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
