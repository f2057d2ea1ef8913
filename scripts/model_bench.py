#!/usr/bin/env python3
"""Block runs at one corner, the Python model of Pindra, and the whole circuit's gain at 100 MHz."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import pindra_model as model  # noqa: E402
import wrdata  # noqa: E402

SETTINGS_DB = model.SETTINGS_DB
SPOT_HZ = 100e6
YIELD_DRAWS = 20000
YIELD_SEED = 20250
COMPARATOR_COPIES = 12

# The comparator deck switches mismatch on by itself, because the bench runs once a corner
# with the kit's switch off. ngspice keeps the first seed option it reads, so ours comes first.
COMPARATOR_SEED = 11

ANALOG = ROOT / "spice" / "pindra_analog.spice"
TRIM = ROOT / "spice" / "pindra_trim.spice"


# log lines that void a run even when ngspice exits with 0
FAILURE_MARKS = ("timestep too small", "iteration limit", "simulation(s) aborted", "singular matrix",
                 "measurement failed", "meas failed")


class BenchError(Exception):
    pass


CONTROLS = """\
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* controls: trim at mid code, comparator idle, 0 dB tap
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vcal cal 0 0
ven cmp_en 0 0
vclk clk 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
"""

SELECT_SETTING = """\
  set kk = "$&k"
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$kk dc = $&supply
"""

BLOCK_DECK = """\
Pindra model parameters: open-loop core with its loads, feedback network, trim DAC
.include @HEADER@
.include @NETLIST@
.include @ANALOG@

@CONTROLS@
* core opened at the pair's gates, as in the open-loop bench
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50
xa inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n
+ sumfp sumfn sumap suman outp outn outp outn vdd 0 pindra_assembly
vinjp jp sumap dc 0 ac 1
vinjn jn suman dc 0 ac -1
vyp sumfp jp dc 0
vyn sumfn jn dc 0
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

* feedback network alone, three copies for its admittances: summing node, output and
* input driven in turn, the other ports held at the core's levels
viap iap 0 dc 0.9
vian ian 0 dc 0.9
vsap sap 0 dc 0.72 ac 1
vsan san 0 dc 0.72 ac -1
voap oap 0 dc 0.55
voan oan 0 dc 0.55
xfa iap ian sap san oap oan sel0 sel1 sel2 sel3 cal vdd 0 pindra_fbnet
vibp ibp 0 dc 0.9
vibn ibn 0 dc 0.9
vsbp sbp 0 dc 0.72
vsbn sbn 0 dc 0.72
vobp obp 0 dc 0.55 ac 1
vobn obn 0 dc 0.55 ac -1
xfb ibp ibn sbp sbn obp obn sel0 sel1 sel2 sel3 cal vdd 0 pindra_fbnet
vicp icp 0 dc 0.9 ac 1
vicn icn 0 dc 0.9 ac -1
vscp scp 0 dc 0.72
vscn scn 0 dc 0.72
vocp ocp 0 dc 0.55
vocn ocn 0 dc 0.55
xfc icp icn scp scn ocp ocn sel0 sel1 sel2 sel3 cal vdd 0 pindra_fbnet

* trim DAC alone with its own bias block, at codes 0 and 63 and with cal high
ibd vdd ibd 100u
xbd cm cm ibd vbd vcmd vdd 0 pindra_bias
vd0p d0p 0 1.1
vd0n d0n 0 1.1
vd63p d63p 0 1.1
vd63n d63n 0 1.1
vdhp dhp 0 1.1
vdhn dhn 0 1.1
xd0 d0p d0n 0 0 0 0 0 0 0 vbd vdd 0 pindra_trim
xd63 d63p d63n vdd vdd vdd vdd vdd vdd 0 vbd vdd 0 pindra_trim
xdh dhp dhn 0 0 0 0 0 0 vdd vbd vdd 0 pindra_trim

* one DAC unit on its own for its gm/ID, because a drawn DAC's devices are renumbered
vdu du 0 1.1
@UNIT@

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @SAVE@

let k = 0
while k < 4
@SELECT@
  op
  let vsum = v(sumap)
  let vout = v(outp)
  let vgain = v(xa.xp)
  echo "vsum$kk = $&vsum"
  echo "vout$kk = $&vout"
  echo "vgain$kk = $&vgain"
@NETWORK_LEVELS@  alter vd0p dc = vgain
  alter vd0n dc = vgain
  alter vd63p dc = vgain
  alter vd63n dc = vgain
  alter vdhp dc = vgain
  alter vdhn dc = vgain
  alter vdu dc = vgain
  op
  let rin = (v(iap) - v(sap)) / (-i(viap))
@TAP@
  let rf = (v(sap) - vtap) / i(voap)
  let rsw = (vtap - v(oap)) / i(voap)
  echo "rin$kk = $&rin"
  echo "rf$kk = $&rf"
  echo "rsw$kk = $&rsw"
@GM@
  if k = 0
    let unit = ((i(vd63n) - i(vd63p)) - (i(vd0n) - i(vd0p))) / 126
    let half = i(vd0n) - i(vdhn)
    echo "unit_current = $&unit"
    echo "half_current = $&half"
@UNITGM@
  end

  ac dec 10 1e5 3e9
  let vg = v(sumap) - v(suman)
  let a = -(v(outp) - v(outn)) / vg
  let ypair = (i(vinjp) - i(vinjn)) / vg
  let hload = (v(loadp) - v(loadn)) / (v(outp) - v(outn))
  let ysum = (i(vsan) - i(vsap)) / (v(sap) - v(san))
  let yfeedback = (i(vsbp) - i(vsbn)) / (v(obp) - v(obn))
  let yinput = (i(vscp) - i(vscn)) / (v(icp) - v(icn))
  let a_re = real(a)
  let a_im = imag(a)
  let ypair_re = real(ypair)
  let ypair_im = imag(ypair)
  let hload_re = real(hload)
  let hload_im = imag(hload)
  let ysum_re = real(ysum)
  let ysum_im = imag(ysum)
  let yfeedback_re = real(yfeedback)
  let yfeedback_im = imag(yfeedback)
  let yinput_re = real(yinput)
  let yinput_im = imag(yinput)
  wrdata open{$kk}.dat a_re a_im ypair_re ypair_im hload_re hload_im ysum_re ysum_im yfeedback_re yfeedback_im yinput_re yinput_im
  let k = k + 1
end

* 0 dB: offset and trim steps in closed loop and with the summing nodes shorted
alter vsel0 dc = $&supply
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 0
foreach mode 0 1
  alter vcal dc = 0
  if $mode = 1
    alter vcal dc = $&supply
  end
  alter vt0 dc = 0
  alter vinjp dc = 0
  alter vinjn dc = 0
  op
  let dl = v(loadp) - v(loadn)
  let dout = v(outp) - v(outn)
  set load0 = "$&dl"
  set out0 = "$&dout"
  alter vt0 dc = $&supply
  op
  let dl = v(loadp) - v(loadn)
  let dout = v(outp) - v(outn)
  set load1 = "$&dl"
  set out1 = "$&dout"
  alter vt0 dc = 0
  alter vinjp dc = 0.5m
  alter vinjn dc = -0.5m
  op
  let dl = v(loadp) - v(loadn)
  let dout = v(outp) - v(outn)
  let step_load = $load1 - $load0
  let step_out = $out1 - $out0
  let gain_load = (dl - $load0) / 1m
  let gain_out = (dout - $out0) / 1m
  let load0 = $load0
  let out0 = $out0
  echo "step_load$mode = $&step_load"
  echo "step_out$mode = $&step_out"
  echo "offset_gain_load$mode = $&gain_load"
  echo "offset_gain_out$mode = $&gain_out"
  echo "mid_load$mode = $&load0"
  echo "mid_out$mode = $&out0"
end
.endc
.end
"""

COMPARATOR_DECK = """\
Pindra comparator offset over mismatched copies, fixed seed
.option seed=@SEED@
.include @HEADER@
.include @NETLIST@
.param mc_mm_switch=1
.csparam vdd={vdd}

vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 10n 200p 200p {10n-200p} 20n)
ven en 0 {vdd}

* Each evaluation sees a 0.4 mV larger input than the one before.
vcm cm 0 0.55
vdiff dp 0 pwl(0 -12m 20n -12m 1220n 12m)
eplus inp cm dp 0 0.5
eminus inn cm dp 0 -0.5

@COPIES@
.control
set num_threads=1
save clk @OUTPUTS@
tran 100p 1240n
let vhalf = vdd/2
foreach i @INDICES@
  let tq = -1
  meas tran tq when v(q$i)=vhalf rise=last
  if tq > 30n
    let n = floor((tq - 10.1n)/20n)
    let vos = -12m + 24m*(10.1n + n*20n - 20n)/1200n - 0.2m
    echo "comparator_offset = $&vos"
  else
    echo "comparator_stuck = $i"
  end
end
.endc
.end
"""

CLOSED_DECK = """\
Pindra closed-loop gain at 100 MHz at the four settings, trim at mid code
.include @HEADER@
.include @NETLIST@
.include @ANALOG@

@CONTROLS@
* source: 50 ohm a side at 0.9 V common mode
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n vdd 0 pindra_analog

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam supply={vdd}

.control
set num_threads=1
save inp inn loadp loadn
let k = 0
while k < 4
@SELECT@
  ac lin 1 @SPOT@ @SPOT@
  let g = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
  let gdb = db(g)
  let gdeg = 180 / pi * cph(g)
  set kk = "$&k"
  echo "sim_gain$kk = $&gdb"
  echo "sim_phase$kk = $&gdeg"
  let k = k + 1
end
.endc
.end
"""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name}: no file {settings[name]}")
    return settings


def fill(template, **fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"deck template left unfilled: {' '.join(sorted(set(left)))}")
    return text


def run_deck(directory, name, text):
    """Run one deck with ngspice in batch mode and return its log."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(mark in lowered for mark in FAILURE_MARKS):
            raise BenchError(f"{deck.name}: {line.strip()}")
    return text


def printed(log, deck):
    """Every 'name = number' line of a log, names in order with their values."""
    values = []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {match.group(1)} is {match.group(2)}")
        values.append((match.group(1), value))
    return values


def take(values, name, deck):
    found = [value for key, value in values if key == name]
    if not found:
        raise BenchError(f"{deck}: no figure {name} in the log")
    return found[-1]


# devices of the core, found by their connections in the netlist that is simulated

ROLES = {
    "pair": ("nfet_01v8_lvt", lambda d, g, s: g in ("sump", "sumn")),
    "load": ("pfet_01v8_lvt", lambda d, g, s: g == "vcmfb" and "vdd" in (d, s)),
    "follower": ("nfet_01v8_lvt", lambda d, g, s: g in ("xp", "xn") and "vdd" in (d, s)),
    "sink": ("nfet_01v8", lambda d, g, s: g == "vbn"),
}


def subcircuit(netlist_text, name):
    lines = []
    inside = False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt") and line.split()[1].lower() == name:
            inside = True
            continue
        if inside and line.lower().startswith(".ends"):
            return lines
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def instance_size(fields):
    size = {}
    for field in fields:
        key, _, value = field.partition("=")
        if key.lower() in ("w", "l", "nf") and value:
            size[key.lower()] = float(value)
    if "w" not in size or "l" not in size:
        raise BenchError(f"no w or l on {fields[0]}")
    return size


def core_devices(netlist_text):
    """One instance of each role in pindra_amp, with its size, and how many there are."""
    found = {role: [] for role in ROLES}
    for line in subcircuit(netlist_text, "pindra_amp"):
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        drain, gate, source, kit_model = fields[1].lower(), fields[2].lower(), fields[3].lower(), fields[5].lower()
        for role, (device, connected) in ROLES.items():
            if kit_model == f"sky130_fd_pr__{device}" and connected(drain, gate, source):
                size = instance_size(fields)
                found[role].append({"instance": fields[0].lower(), "model": device,
                                    "w_um": size["w"], "l_um": size["l"]})
    for role, devices in found.items():
        if len(devices) != 2:
            raise BenchError(f"pindra_amp: {len(devices)} devices taken for the {role}, expected 2")
        if devices[0]["w_um"] != devices[1]["w_um"] or devices[0]["l_um"] != devices[1]["l_um"]:
            raise BenchError(f"pindra_amp: the two {role} devices differ in size")
    return {role: devices[0] for role, devices in found.items()}


def network_resistors(netlist_text):
    """Width and length of Rin and of every Rf segment on the positive side, found by their
    ends, because a drawn network's devices are renumbered."""
    ends = {frozenset(("inp", "sump")): "in", frozenset(("sump", "tap0p")): "f1",
            frozenset(("tap0p", "tap1p")): "f2", frozenset(("tap1p", "tap2p")): "f3",
            frozenset(("tap2p", "tap3p")): "f4"}
    resistors = {}
    for line in subcircuit(netlist_text, "pindra_fbnet"):
        fields = line.split()
        if not fields[0].lower().startswith("x") or len(fields) < 5 or "res_" not in fields[4].lower():
            continue
        name = ends.get(frozenset((fields[1].lower(), fields[2].lower())))
        if name:
            if name in resistors:
                raise BenchError(f"pindra_fbnet: two resistors for segment {name}")
            resistors[name] = instance_size(fields)
    if "in" not in resistors or "f1" not in resistors:
        raise BenchError("pindra_fbnet: no Rin or Rf segments found")
    return resistors


def kit_mismatch(header_text):
    """The kit's mismatch coefficients, from its models_global.spice."""
    paths = [line.split()[1] for line in header_text.splitlines()
             if line.lower().startswith(".include") and line.endswith("models_global.spice")]
    if len(paths) != 1:
        raise BenchError("the header includes no single models_global.spice")
    text = Path(paths[0]).read_text()
    coefficients = {}
    for name, value in re.findall(r"\+\s*sw_mm_(\S+)\s*=\s*([0-9.eE+-]+)", text):
        coefficients[name] = float(value)
    wanted = {
        "avt_nfet_01v8_lvt_v_um": "vth0_sky130_fd_pr__nfet_01v8_lvt",
        "avt_pfet_01v8_lvt_v_um": "vth0_sky130_fd_pr__pfet_01v8_lvt",
        "avt_nfet_01v8_v_um": "vth0_sky130_fd_pr__nfet_01v8",
        "res_body_um": "sky130_fd_pr__res_high_po",
        "res_head_um_half": "sky130_fd_pr__res_generic_po_head",
    }
    missing = [kit for kit in wanted.values() if kit not in coefficients]
    if missing:
        raise BenchError(f"{paths[0]}: no sw_mm_ entry for {', '.join(missing)}")
    return {key: coefficients[kit] for key, kit in wanted.items()}


def gm_lines(devices):
    lines = []
    for role, device in devices.items():
        path = f"@m.xa.xamp.{device['instance']}.msky130_fd_pr__{device['model']}"
        lines.append(f"    let gm_{role} = {path}[gm]")
        lines.append(f"    echo \"gm_{role}$kk = $&gm_{role}\"")
    return "\n".join(lines)


def unit_line():
    """The trim DAC's first unit source as a lone instance, sized as in the DAC's schematic."""
    for line in TRIM.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == "xu0_0":
            sizes = " ".join(word for word in words if "=" in word)
            return f"xunit du vbd 0 0 {words[-1 - len(sizes.split())]} {sizes}"
    raise BenchError(f"{TRIM}: no unit source xu0_0")


def block_runs(env, directory, netlist_text):
    devices = core_devices(netlist_text)
    save = " ".join(f"@m.xa.xamp.{d['instance']}.msky130_fd_pr__{d['model']}[gm]" for d in devices.values())
    unit = "@m.xunit.msky130_fd_pr__nfet_01v8"
    deck = fill(BLOCK_DECK, HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ANALOG=ANALOG,
                CONTROLS=CONTROLS, SELECT=SELECT_SETTING.rstrip("\n"), UNIT=unit_line(),
                GM=gm_lines(devices).replace("    ", "  "),
                UNITGM=(f"    let unit_gm_id = {unit}[gm] / {unit}[id]\n"
                        "    echo \"unit_gm_over_id = $&unit_gm_id\""),
                SAVE=f"{save} {unit}[gm] {unit}[id]",
                NETWORK_LEVELS="".join(f"  alter vs{c}{s} dc = vsum\n  alter vo{c}{s} dc = vout\n"
                                       for c in "abc" for s in "pn"),
                TAP="\n".join(f"  if k = {k}\n    let vtap = v(xfa.tap{k}p)\n  end" for k in range(4)))
    log = run_deck(directory, "blocks", deck)
    values = printed(log, "blocks.sp")

    settings = []
    for index in range(len(SETTINGS_DB)):
        names, data, _ = wrdata.read(directory / f"open{index}.dat")
        columns = {name: data[:, names.index(name)] for name in names[1:]}
        frequency = data[:, 0]
        settings.append({
            "setting_db": SETTINGS_DB[index],
            "rin_ohm": take(values, f"rin{index}", "blocks.sp"),
            "rf_ohm": take(values, f"rf{index}", "blocks.sp"),
            "rswitch_ohm": take(values, f"rsw{index}", "blocks.sp"),
            "summing_node_v": take(values, f"vsum{index}", "blocks.sp"),
            "gm_pair_s": take(values, f"gm_pair{index}", "blocks.sp"),
            "gm_load_s": take(values, f"gm_load{index}", "blocks.sp"),
            "gm_follower_s": take(values, f"gm_follower{index}", "blocks.sp"),
            "gm_sink_s": take(values, f"gm_sink{index}", "blocks.sp"),
            "frequency_hz": frequency.tolist(),
            "open_loop_re": columns["a_re"].tolist(),
            "open_loop_im": columns["a_im"].tolist(),
            "pair_admittance_re_s": columns["ypair_re"].tolist(),
            "pair_admittance_im_s": columns["ypair_im"].tolist(),
            "network_admittance_re_s": columns["ysum_re"].tolist(),
            "network_admittance_im_s": columns["ysum_im"].tolist(),
            "feedback_admittance_re_s": columns["yfeedback_re"].tolist(),
            "feedback_admittance_im_s": columns["yfeedback_im"].tolist(),
            "input_admittance_re_s": columns["yinput_re"].tolist(),
            "input_admittance_im_s": columns["yinput_im"].tolist(),
            "load_transfer_re": columns["hload_re"].tolist(),
            "load_transfer_im": columns["hload_im"].tolist(),
        })

    trim = {
        "unit_current_a": take(values, "unit_current", "blocks.sp"),
        "half_current_a": take(values, "half_current", "blocks.sp"),
        "unit_gm_over_id": take(values, "unit_gm_over_id", "blocks.sp"),
        "step_load_v": take(values, "step_load0", "blocks.sp"),
        "step_cal_v": take(values, "step_out1", "blocks.sp"),
        "mid_code_load_v": take(values, "mid_load0", "blocks.sp"),
        "mid_code_cal_v": take(values, "mid_out1", "blocks.sp"),
    }
    calibration = {
        "offset_gain_load": take(values, "offset_gain_load0", "blocks.sp"),
        "offset_gain_out": take(values, "offset_gain_out0", "blocks.sp"),
        "calibration_gain": take(values, "offset_gain_out1", "blocks.sp"),
    }
    return devices, settings, trim, calibration


def comparator_run(env, directory):
    copies = "\n".join(f"x{i} inp inn clk en q{i} vdd 0 pindra_comp\ncq{i} q{i} 0 5f"
                       for i in range(1, COMPARATOR_COPIES + 1))
    indices = " ".join(str(i) for i in range(1, COMPARATOR_COPIES + 1))
    deck = fill(COMPARATOR_DECK, SEED=COMPARATOR_SEED, HEADER=env["SIGNOFF_HEADER"],
                NETLIST=env["SIGNOFF_NETLIST"], COPIES=copies, INDICES=indices,
                OUTPUTS=" ".join(f"q{i}" for i in range(1, COMPARATOR_COPIES + 1)))
    log = run_deck(directory, "comparator", deck)
    values = printed(log, "comparator.sp")
    stuck = [value for key, value in values if key == "comparator_stuck"]
    if stuck:
        raise BenchError(f"comparator.sp: copies {', '.join(str(int(v)) for v in stuck)} never switched")
    offsets = np.array([value for key, value in values if key == "comparator_offset"])
    if len(offsets) != COMPARATOR_COPIES:
        raise BenchError(f"comparator.sp: {len(offsets)} offsets read, expected {COMPARATOR_COPIES}")
    return {"copies": len(offsets), "offset_mean_v": float(offsets.mean()),
            "offset_sigma_v": float(offsets.std(ddof=1)), "offsets_v": offsets.tolist()}


def closed_loop_run(env, directory):
    deck = fill(CLOSED_DECK, HEADER=env["SIGNOFF_HEADER"], NETLIST=env["SIGNOFF_NETLIST"], ANALOG=ANALOG,
                CONTROLS=CONTROLS, SELECT=SELECT_SETTING.rstrip("\n"), UNIT=unit_line(), SPOT=f"{SPOT_HZ:.6g}")
    log = run_deck(directory, "closed", deck)
    values = printed(log, "closed.sp")
    return [(take(values, f"sim_gain{k}", "closed.sp"), take(values, f"sim_phase{k}", "closed.sp"))
            for k in range(len(SETTINGS_DB))]


def main():
    env = environment()
    directory = Path(env["SIGNOFF_DIR"])
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()

    devices, settings, trim, calibration = block_runs(env, directory, netlist_text)
    comparator = comparator_run(env, directory)
    parameters = {
        "corner": env["SIGNOFF_CORNER"],
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "vdd_v": float(env["SIGNOFF_VDD"]),
        "input_common_mode_v": 0.9,
        "load": {"differential_ohm": 100.0},
        "devices": devices,
        "kit_mismatch": kit_mismatch(header_text),
        "network_resistors": network_resistors(netlist_text),
        "settings": settings,
        "trim": trim,
        "calibration": calibration,
        "comparator": comparator,
    }
    path = directory / "pindra_model.json"
    path.write_text(json.dumps(parameters, indent=1))

    loaded = model.load_parameters(path)
    simulated = closed_loop_run(env, directory)

    for index, setting in enumerate(SETTINGS_DB):
        gain = model.gain_at_load(loaded, index, np.array([SPOT_HZ]))[0]
        model_db = 20 * math.log10(abs(gain))
        sim_db = simulated[index][0]
        print(f"model_gain100_{setting}_db = {model_db:.4f}")
        print(f"sim_gain100_{setting}_db = {sim_db:.4f}")
        print(f"gain_error_db = {abs(model_db - sim_db):.4f}")

    for line in model.summary(loaded):
        print(line)

    if env["SIGNOFF_CORNER"] == "slow":
        result = model.calibration_yield(loaded, YIELD_DRAWS, YIELD_SEED)
        print(f"cal_yield_pct = {result['yield_pct']:.3f}")
        print(f"model_trimmed_offset_3sigma_mv = {3e3 * result['trimmed_sigma_v']:.4f}")
        print(f"model_code_low_pct = {result['code_low_pct']:.3f}")
        print(f"model_code_high_pct = {result['code_high_pct']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ParameterError, wrdata.RecordError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
