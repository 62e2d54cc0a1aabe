# =============================================================================
# decks.py  ngspice decks of the model bench
# =============================================================================

import pathlib

from model import cosim

ROOT    = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "fixture.inc"
MIXER   = ROOT / "model" / "mixer.inc"
OSDI    = ROOT / "build" / "model" / "frontend.osdi"

# ---------------------------------------------------------------- table names
AC_TABLE         = "model_postamp_ac.txt"
SWING_TABLE      = "model_postamp_swing.txt"
TRIP_OP_TABLE    = "model_trip_op.txt"
TRIP_TABLES      = {200e6: "model_trip200.txt", 600e6: "model_trip600.txt"}
CMP_RAMP_TABLE   = "model_cmp_ramp.txt"
CMP_STEP_TABLE   = "model_cmp_step.txt"
MODEL_GAIN_TABLES = {"300mhz": "model_gain_300mhz.txt", "600mhz": "model_gain_600mhz.txt",
                     "1g8": "model_gain_1g8.txt", "tran": "model_gain_tran.txt"}

# ---------------------------------------------------------------- post-amplifier runs
AC_SWEEP_HZ   = (1e5, 2e10)
SWING_HZ      = 500e6
SWING_LOW     = 2e-3          # Vpp at the source, as the swing row
SWING_HIGH    = 20e-3         # deep in limiting
SWING_STEP_S  = 8e-9          # the source steps from low to high here
SWING_RUN_S   = 16e-9
SWING_WINDOWS = ((4e-9, 8e-9), (12e-9, 16e-9))

# ---------------------------------------------------------------- RSSI staircases
# frequency: (levels in Vpp at the source, first dwell, later dwells, step)
# The first dwell is six envelope time constants from no signal, the later
# ones about four. At tt the staircases gave trips of 185.4 and 241.4 mVpp,
# and the trip row's ramps 187.2 and 241.9 mVpp, which include about
# 1.5 mVpp of envelope lag, in under half the ramps' time.
TRIP_START_S = 5e-9
TRIP_STAIRS = {
    200e6: ((0.13, 0.16, 0.19, 0.22, 0.25), 120e-9, 80e-9, 200e-12),
    600e6: ((0.20, 0.24, 0.28, 0.32),       120e-9, 80e-9, 80e-12),
}
TRIP_WINDOW_S = 10e-9         # detector averaged over the end of each level

# ---------------------------------------------------------------- comparator runs
CMP_SPAN      = 8e-3          # the ramp runs from -span to +span and back
CMP_RAMP_S    = 0.8e-6        # each way, 0.02 mV/ns
CMP_OVERDRIVE = 10e-3
CMP_STEP_AT   = (10e-9, 60e-9)
CMP_STEP_RUN  = 110e-9

# ---------------------------------------------------------------- sweep runs
RELEASE_S    = 50e-9
SWEEP_RUN_S  = 2.4e-6
SWEEP_STEP_S = 2e-9
MODEL_GAIN_AMPLITUDE = 10e-6
# point: (IF amplitude in Vpp, frequency in Hz); the transient point is the
# swing run's 2 mVpp at 500 MHz, limiter included
MODEL_GAIN_POINTS = {"300mhz": (MODEL_GAIN_AMPLITUDE, 300e6), "600mhz": (MODEL_GAIN_AMPLITUDE, 600e6),
                     "1g8": (MODEL_GAIN_AMPLITUDE, 1.8e9), "tran": (SWING_LOW, SWING_HZ)}


def preamble(title, header, netlist):
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {FIXTURE}"]) + "\n"


BIAS = """\
Xiref  IREF   0      bench_iref
Xbias  VDD    0      IREF ib_rssi ib_cmp ib_buf igm iout bias
"""

# The bias outputs that feed no block of the deck end in diodes, as in the
# trip bench, so that every mirror of the bias cell conducts.
BIAS_LOADS = {
    "igm":     "XMgm   igm    igm    0    0    sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
    "iout":    "XMout  iout   iout   0    0    sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u",
    "ib_rssi": "XMrs   ib_rssi ib_rssi VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
    "ib_cmp":  "XMcp   ib_cmp ib_cmp VDD  VDD  sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u",
    "ib_buf":  "XMbuf  ib_buf ib_buf VDD  VDD  sg13_lv_pmos w=5u l=1u ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u",
}


def bias_loads(*used):
    return "\n".join(line for net, line in BIAS_LOADS.items() if net not in used) + "\n"


def control(*body):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *body, ".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- post-amplifier

def detector(inp, inn):
    """Divider load, RSSI and comparator on inp and inn, with the top level's wire loads."""
    return f"""\
Xdiv   {inp:<6} {inn:<6} 0 bench_divider
XCwp   {inp:<6} 0      cparasitic c=20f
XCwn   {inn:<6} 0      cparasitic c=20f
Xrssi  VDD    0      {inp} {inn} env envref ib_rssi rssi
Xcmp   VDD    0      env envref cmp ib_cmp comparator
XCw1   env    0      cparasitic c=20f
XCw2   envref 0      cparasitic c=20f
XCw3   cmp    0      cparasitic c=20f

"""


# post-amplifier from 100 ohm, loaded by the divider and the RSSI
AMPLIFIER = """\
Rsrcp  srcp   inp    100
Rsrcn  srcn   inn    100
Xamp   VDD 0 inp inn outp outn igm iout offp offn offp offn postamp

""" + detector("outp", "outn")


def postamp_ac(header, netlist):
    """Gain against frequency, source and loads as the post-amplifier's own AC bench."""
    low, high = AC_SWEEP_HZ
    return preamble("model_postamp_ac post-amplifier gain against frequency", header, netlist) + """
Vdd    VDD    0      {vdd}
""" + BIAS + bias_loads("igm", "iout", "ib_rssi", "ib_cmp") + f"""
Vsrcp  srcp   cm     dc 0 ac 0.5
Vsrcn  srcn   cm     dc 0 ac 0.5 180
Vcm    cm     0      {{vdd/2}}
""" + AMPLIFIER + control(f"shell rm -f {AC_TABLE}", "op", f"ac dec 40 {low:g} {high:g}",
              f"wrdata {AC_TABLE} v(outp) v(outn)")


def postamp_swing(header, netlist):
    """Output at 2 mVpp and then at 20 mVpp, 500 MHz, for the limiting."""
    step = SWING_STEP_S
    return preamble("model_postamp_swing post-amplifier limiting at 500 MHz", header, netlist) + """
Vdd    VDD    0      {vdd}
""" + BIAS + bias_loads("igm", "iout", "ib_rssi", "ib_cmp") + f"""
Bamp   amp    0      v = (time < {step:g}) ? {SWING_LOW:g} : {SWING_HIGH:g}
Bsrcp  srcp   cm     v = 0.25*v(amp)*sin(6.283185307179586*{SWING_HZ:g}*time)
Bsrcn  srcn   cm     v = -0.25*v(amp)*sin(6.283185307179586*{SWING_HZ:g}*time)
Vcm    cm     0      {{vdd/2}}
""" + AMPLIFIER + control(f"shell rm -f {SWING_TABLE}", "save inp inn outp outn",
              "* A 20 ps bound gave both outputs within 0.3% of a 5 ps bound over",
              "* 20 ns, in a quarter of the time.",
              f"tran 10p {SWING_RUN_S:g} 0 20p",
              f"wrdata {SWING_TABLE} v(outp) v(outn) v(inp) v(inn)")


# ---------------------------------------------------------------- RSSI and comparator

def stairs_expression(frequency):
    levels, first_s, dwell_s, _ = TRIP_STAIRS[frequency]
    expression, start = "0", TRIP_START_S
    terms = []
    for index, level in enumerate(levels):
        terms.append((start, level))
        start += first_s if index == 0 else dwell_s
    for start, level in terms:
        expression = f"(time >= {start:g}) ? {level:g} : ({expression})"
    return expression


def stairs_run_s(frequency):
    levels, first_s, dwell_s, _ = TRIP_STAIRS[frequency]
    return TRIP_START_S + first_s + (len(levels) - 1) * dwell_s


def trip(header, netlist):
    """RSSI and comparator from 400 ohm a side, as the trip row, on two amplitude staircases."""
    body = preamble("model_trip RSSI and comparator on amplitude staircases", header, netlist) + """
Vdd    VDD    0      {vdd}
Vsel   sel    0      dc 0
""" + BIAS + bias_loads("ib_rssi", "ib_cmp") + f"""
Bamp   amp    0      v = (v(sel) < 0.5) ? {stairs_expression(200e6)} : {stairs_expression(600e6)}
Bsig   sig    0      v = (v(sel) < 0.5) ? sin(6.283185307179586*200e6*time) : sin(6.283185307179586*600e6*time)
Vcm    cm     0      {{vdd - 0.3}}
Bp     srcp   cm     v = 0.25*v(amp)*v(sig)
Bn     srcn   cm     v = -0.25*v(amp)*v(sig)
Rp     srcp   INP    400
Rn     srcn   INN    400

""" + detector("INP", "INN")
    runs = []
    for index, (frequency, table) in enumerate(TRIP_TABLES.items()):
        step = TRIP_STAIRS[frequency][3]
        if index:
            runs += ["setplot op1", "alter vsel dc = 1"]
        runs += ["delete all", "save v(INP) v(INN) v(ENV) v(ENVREF) v(CMP)",
                 f"tran {step:g} {stairs_run_s(frequency):g} 0 {step:g}",
                 "let vin = v(INP) - v(INN)",
                 f"wrdata {table} vin v(ENV) v(ENVREF) v(CMP)"]
    tables = " ".join([TRIP_OP_TABLE, *TRIP_TABLES.values()])
    return body + control(f"shell rm -f {tables}", "option reltol=1e-3",
                          "op", f"wrdata {TRIP_OP_TABLE} v(ENV) v(ENVREF)", *runs)


def comparator_ramp(header, netlist, reference):
    """Comparator alone, INN at the replica level, INP slowly up and down."""
    span, ramp = CMP_SPAN, CMP_RAMP_S
    return preamble("model_cmp_ramp comparator thresholds", header, netlist) + """
Vdd    VDD    0      {vdd}
""" + BIAS + bias_loads("ib_cmp") + f"""
Vref   INN    0      dc {reference:.6g}
Vdiff  diff   0      pwl(0 {-span:g} {ramp:g} {span:g} {2 * ramp:g} {-span:g})
Binp   INP    0      v = v(INN) + v(diff)
Xcmp   VDD    0      INP INN CMP ib_cmp comparator
XCw    CMP    0      cparasitic c=20f

""" + control(f"shell rm -f {CMP_RAMP_TABLE}", "save v(diff) v(CMP)",
              f"tran 1n {2 * ramp:g} 0 1n", f"wrdata {CMP_RAMP_TABLE} v(diff) v(CMP)")


def comparator_step(header, netlist, reference, low, high):
    """Steps from low to high and back, differential volts, for the delay."""
    rise, fall = CMP_STEP_AT
    edge = 0.1e-9
    steps = f"0 {low:.6g} {rise:g} {low:.6g} {rise + edge:g} {high:.6g} {fall:g} {high:.6g} {fall + edge:g} {low:.6g}"
    return preamble("model_cmp_step comparator delay", header, netlist) + """
Vdd    VDD    0      {vdd}
""" + BIAS + bias_loads("ib_cmp") + f"""
Vref   INN    0      dc {reference:.6g}
Vdiff  diff   0      pwl({steps})
Binp   INP    0      v = v(INN) + v(diff)
Xcmp   VDD    0      INP INN CMP ib_cmp comparator
XCw    CMP    0      cparasitic c=20f

""" + control(f"shell rm -f {CMP_STEP_TABLE}", "save v(diff) v(CMP)",
              f"tran 10p {CMP_STEP_RUN:g} 0 50p", f"wrdata {CMP_STEP_TABLE} v(diff) v(CMP)")


# ---------------------------------------------------------------- compiled model

def model_gain(card):
    """The compiled model's output amplitude at each of MODEL_GAIN_POINTS."""
    runs = []
    for point, (amplitude, frequency) in MODEL_GAIN_POINTS.items():
        runs += [f"alter vamp dc = {amplitude:g}", f"alter vfreq dc = {frequency / 1e9:g}", "op",
                 f"wrdata {MODEL_GAIN_TABLES[point]} v(ifamp) v(outamp)"]
    return f"""model_gain compiled model at the agreement points
{card}
Vdd    vdd    0      1.2
Vamp   ifamp  0      dc {MODEL_GAIN_AMPLITUDE:g}
Vfreq  iffreq 0      dc 0.5
Nfe    ifamp  iffreq cmp outamp env vdd 0 frontend_fit
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f {" ".join(MODEL_GAIN_TABLES.values())}
""" + "\n".join(runs) + """
.endc
.end
"""


def sweep(header, netlist, card, vdd, kin, fband, traces):
    """The model, the logic in Icarus, and the transistor ladder, buffer and bias."""
    return preamble(f"model_sweep kin {kin} fband {fband} model acquiring the in-band code",
                    header, netlist) + f".include {MIXER}\n" + card + "\n" + cosim.logic_subckt(vdd) + """
Vdd    VDD    0      {vdd}
""" + BIAS + bias_loads("ib_buf") + f"""
Xmix   IFAMP  IFFREQ VCTRL VDD 0 model_mixer kin={kin} fband={fband}
Nfe    IFAMP  IFFREQ cmp outamp env VDD 0 frontend_fit
Xlf    VCTRL  0      bench_loop_filter

Vclk   clk_src 0     pulse(0 {{vdd}} 15.625n 0.2n 0.2n 15.425n 31.25n)
Rclk   clk_src CLK   50
Vrst   rst_src 0     pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 0.2e-9:g} {{vdd}})
Rrst   rst_src RST_N 50

* Icarus takes no part in the operating point, so its outputs start at zero
* and follow the asynchronous reset only at the first clock edge. The code
* is held at 7 while RST_N is low, so that the ladder starts where the
* gate-level logic puts it.
Xlogic CLK    RST_N  cmp rtl2 rtl1 rtl0 DONE MISS model_logic
Bcode2 CODE2  0      v = max(v(rtl2), {{vdd}} - v(RST_N))
Bcode1 CODE1  0      v = max(v(rtl1), {{vdd}} - v(RST_N))
Bcode0 CODE0  0      v = max(v(rtl0), {{vdd}} - v(RST_N))
Xdac   VDD    0      CODE2 CODE1 CODE0 tap ladder_dac
Xbuf   VDD    0      tap VCTRL VCTRL ib_buf buffer

* wire loads as at the top level
XCw1   cmp    0      cparasitic c=20f
XCw2   tap    0      cparasitic c=20f
XCw3   CODE2  0      cparasitic c=20f
XCw4   CODE1  0      cparasitic c=20f
XCw5   CODE0  0      cparasitic c=20f

.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f {traces}
* A relative tolerance of 1e-3 and a 2 ns step bound moved VCTRL by under
* 0.5 mV and no DONE edge against 1e-4 and 1 ns, in 30% less time.
option reltol=1e-3
save v(code2) v(code1) v(code0) v(done) v(miss) v(vctrl) v(cmp) v(env)
tran {SWEEP_STEP_S / 2:g} {SWEEP_RUN_S:g} 0 {SWEEP_STEP_S:g}
wrdata {traces} v(code2) v(code1) v(code0) v(done) v(miss) v(vctrl) v(cmp) v(env)
.endc
.end
"""
