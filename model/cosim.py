# =============================================================================
# cosim.py  sweep logic as a d_cosim instance
# =============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC_VVP = ROOT / "build" / "model" / "sweep_logic.vvp"


def logic_subckt(vdd, vvp=LOGIC_VVP):
    """SPICE lines of subckt model_logic, the RTL in Icarus between bridges.

    The output vector of the ivlng route is MSB first, so CODE2 leads.
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp} is missing; run make model")
    return f"""\
.subckt model_logic CLK RST_N CMP CODE2 CODE1 CODE0 DONE MISS
.model logic_in  adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g})
.model logic_out dac_bridge(out_low=0 out_high={vdd:.4g} t_rise=0.2n t_fall=0.2n)
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"]
Ain  [CLK RST_N CMP] [dclk drst dcmp] logic_in
Artl [dclk drst dcmp] [dcode2 dcode1 dcode0 ddone dmiss] logic_rtl
Aout [dcode2 dcode1 dcode0 ddone dmiss] [CODE2 CODE1 CODE0 DONE MISS] logic_out
.ends model_logic
"""
