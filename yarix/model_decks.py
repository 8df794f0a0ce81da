"""Block decks of the model bench"""

import re
from pathlib import Path

from .netlist import NetlistError, devices_between, subcircuits

ROOT = Path(__file__).resolve().parents[1]
PHOTODIODE = ROOT / "benches" / "photodiode.inc"
NOISE_BENCH = ROOT / "benches" / "noise.sp"

# Read timing of the controller, from its tick counts at 100 ns
# The samples sit at mid clock, where the model's testbench takes them.
READ_RST_END = 0.5e-6
READ_AZ_END = 2.0e-6
READ_PRE = 2.25e-6
READ_TX = 2.3e-6
READ_TX_END = 2.7e-6
READ_POST = 4.75e-6
READ_STOP = 5.0e-6

# Calibration timing of the controller
CAL_AZ_END = 1.0e-6
CAL_CRST_END = 1.1e-6
CAL_PRE = 1.25e-6
CAL_STEP = 1.3e-6
CAL_FIRE = 3.3e-6
CAL_STOP = 3.6e-6

EDGE = 5e-9
MID_CODE = 32

# Small VPIXEL step for its transfer, and the full-scale charge fractions of the pixel sweep
VPIX_STEP = -0.02
PIXEL_CHARGES = (0.0, 0.25, 0.5, 0.75, 1.0)


def full_scale_charge():
    """qfs = 0.8 * cfd_nominal, as the photodiode model gives it."""
    match = re.search(r"cfd_nominal\s*=\s*([0-9.]+)f", PHOTODIODE.read_text())
    if not match:
        raise ValueError(f"{PHOTODIODE} gives no cfd_nominal in fF")
    return 0.8 * float(match[1]) * 1e-15


def seconds(value):
    return f"{value * 1e9:.6g}n"


def gate(name, spans, high="{vdd}"):
    """A gate driven from VDDA through 1 kOhm, high over each (start, stop) span, with 5 ns edges.

    A span that starts at 0 holds the gate high at the operating point, and a
    stop of None keeps it high to the end.
    """
    points, level = [], "0"
    if spans and spans[0][0] == 0:
        level = high
    points.append(f"0 {level}")
    for start, stop in spans:
        if start > 0:
            points.append(f"{seconds(start)} 0 {seconds(start + EDGE)} {high}")
        if stop is not None:
            points.append(f"{seconds(stop)} {high} {seconds(stop + EDGE)} 0")
    return f"V{name} b{name} 0 PWL({' '.join(points)})\nR{name} b{name} {name} 1k"


def code_gates(code, half=0):
    """Trim gate nets of one port at a code, most significant bit first, then the half step."""
    nets = []
    for on in [code >> bit & 1 for bit in range(5, -1, -1)] + [half]:
        nets += ["hi", "lo"] if on else ["lo", "hi"]
    return " ".join(nets)


def control_of(path):
    """Analyses of a bench deck, its .control block without the thread setting."""
    text = Path(path).read_text()
    found = re.search(r"^\.control\n(.*?)^\.endc", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"{path}: no .control block")
    return re.sub(r"^set num_threads=1\n", "", found.group(1), flags=re.MULTILINE)


def deck(title, header, netlist, body, control):
    return f"""{title}

.include "{header}"
.include "{netlist}"

{body.strip()}

.control
set num_threads=1
{control.strip()}
.endc
.end
"""


SUPPLIES = """
* Supplies and bias from the corner
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vpixlo vpix_lo 0 {vdd - 1.1}
Vref vref_src 0 0.8
Rref vref_src vref 100
Iref vdda iref 2u
Xbias iref vbn vbnc vbp vbpc vdda 0 bias_gen

* Static gates at VDDA through 1 kOhm
Vhi bhi 0 {vdd}
Rhi bhi hi 1k
Rlo lo 0 1k
"""

# Keep gmin far under the photodiode's leak, or the operating point fills the
# well, and tighten chgtol because a read moves only a few fC.
PIXEL_OPTIONS = ".option gmin=1e-15 chgtol=1e-19 abstol=1e-15 reltol=1e-4"

PIXELS = f"""
* Pixel pair on the shared rail
.include "{PHOTODIODE}"
.param qfs = {{0.8 * cfd_nominal}}
Xvpix vpix_hi vpix_lo vpix vpsel vpselb vdda 0 vpix_sel
Xpda pda 0 photodiode
Xpdb pdb 0 photodiode
Xpixa pda cola vpix rst tx sel 0 pixel4t
Xpixb pdb colb vpix rst tx sel 0 pixel4t
Xloada cola vbn vbnc 0 col_load
Xloadb colb vbn vbnc 0 col_load
Vselect bsel 0 {{vdd}}
Rselect bsel sel 1k
* rail wire load of the channel netlist
Cwire_vpix vpix 0 100f
"""

HIGH_RAIL = """
* VPIXEL from the high rail
Rvpsel vpsel 0 1k
Rvpselb bhi vpselb 1k
"""


def core(code_a, half=0):
    """The extracted core, port B at mid code, with the channel's output loads."""
    return f"""
* CDS core, port A at code {code_a} with half step {half} and port B at {MID_CODE}
Xcore cola colb outa outb vref az azb
+ {code_gates(code_a, half)}
+ {code_gates(MID_CODE)}
+ vbn vbnc vbp vbpc vdda 0 cds_core

* Next stage, comparator input network and comparator on each output
XnextA outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XnextB outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Cwire_outa outa 0 30f
Cwire_outb outb 0 30f
Xcmpin outa outb swap swapb crst vref cmpp cmpn vdda 0 cmp_input
Xcmp cmpp cmpn cmpclk cmp vdda vddl 0 cmp_sa
"""


def comparator_gates(crst_end, fire=None):
    lines = [gate("crst", [(0, crst_end)]), "Rswap swap 0 1k", "Rswapb bhi swapb 1k"]
    lines.append(gate("cmpclk", [(fire, None)]) if fire else "Rcmpclk cmpclk 0 1k")
    return "\n".join(lines)


def az_gates(az_end):
    return "\n".join([gate("az", [(0, az_end)]), gate("azb", [(az_end, None)])])


def column_drive(dark, step, at):
    """Both columns from one drive through the follower's source impedance and the column line."""
    return f"""
* Column drive through the follower's source impedance and the column line
Vcol coldrv 0 PWL(0 {dark:.6g} {seconds(at)} {dark:.6g} {seconds(at + EDGE)} {dark - step:.6g})
Rcola coldrv cola 20k
Rcolb coldrv colb 20k
XCcola cola 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCcolb colb 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
"""


def measures(names, instants):
    """meas lines for each node at each named instant."""
    lines = []
    for label, instant in instants.items():
        for name, node in names.items():
            lines.append(f"meas tran {name}_{label} find v({node}) at={seconds(instant)}")
    return "\n".join(lines)


def pixel(header, netlist):
    """FD swing and column swing against charge, pixel pair on its loads, no core."""
    body = f"""
.param qa = 0
{SUPPLIES}
Vpixhi vpix_hi 0 {{vdd - 0.7}}
{PIXELS}
{HIGH_RAIL}
* Next stage: the core's input at mid code, Cs and about half the bank, 32 Cu
XCnexta cola 0 sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
XCnextb colb 0 sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2

* Light on both pixels while RST is high
Ilighta pda 0 PULSE(0 {{qa * qfs / 1u}} 0.1u 10n 10n 1u 1)
Ilightb pdb 0 PULSE(0 {{qa * qfs / 1u}} 0.1u 10n 10n 1u 1)
{gate("rst", [(0, READ_RST_END)])}
{gate("tx", [(READ_TX, READ_TX_END)])}
{PIXEL_OPTIONS}
"""
    nodes = {"fda": "xpixa.fd", "fdb": "xpixb.fd", "cola": "cola", "colb": "colb"}
    control = f"""
foreach level {' '.join(f'{charge:g}' for charge in PIXEL_CHARGES)}
    alterparam qa = $level
    reset
    tran 5n {seconds(READ_STOP)}
{measures(nodes, {"pre": READ_PRE, "post": READ_POST})}
    echo "point $level $&fda_pre $&fda_post $&fdb_pre $&fdb_post $&cola_pre $&cola_post $&colb_pre $&colb_post"
end
"""
    return deck("FD swing and follower gain of the pixel pair", header, netlist, body, control)


def core_step(header, netlist, code_a, dark, step, record=None, half=0):
    """The core after a column step, with the comparator network after autozero."""
    body = f"""
{SUPPLIES}
{column_drive(dark, step, READ_TX)}
{az_gates(READ_AZ_END)}
{comparator_gates(READ_AZ_END + 0.1e-6)}
{core(code_a, half)}
.option reltol=1e-4
"""
    nodes = {"outa": "outa", "outb": "outb", "cola": "cola", "colb": "colb", "cmpp": "cmpp", "cmpn": "cmpn"}
    if record:
        control = f"""
set wr_vecnames
set wr_singlescale
save v(outa) v(outb) v(coldrv)
tran 1n {seconds(READ_STOP)} 0 2n
wrdata {record} v(outa) v(outb) v(coldrv)
"""
    else:
        control = f"""
tran 5n {seconds(READ_STOP)}
{measures(nodes, {"pre": READ_PRE, "post": READ_POST})}
echo "point {code_a} $&outa_pre $&outa_post $&outb_pre $&outb_post $&cola_pre $&cola_post $&colb_pre $&colb_post $&cmpp_pre $&cmpp_post $&cmpn_pre $&cmpn_post"
"""
    return deck(f"Port gain of the core at code {code_a} after a column step", header, netlist, body, control)


def vpixel(header, netlist, holds=(0, 1)):
    """VPIXEL's transfer to both ports, with RST high (hold 0) and in hold (1), each with and without a small step."""
    body = f"""
.param vstep = 0 rst_hold = 0
{SUPPLIES}
Vpixhi vpix_hi 0 PWL(0 {{vdd - 0.7}} {seconds(READ_TX)} {{vdd - 0.7}} {seconds(READ_TX + EDGE)} {{vdd - 0.7 + vstep}})
{PIXELS}
{HIGH_RAIL}
* RST falls at the read's time in hold, and stays high otherwise
Vrst brst 0 PWL(0 {{vdd}} {seconds(READ_RST_END)} {{vdd}} {seconds(READ_RST_END + EDGE)} {{vdd * (1 - rst_hold)}})
Rrst brst rst 1k
Rtx tx 0 1k
{az_gates(READ_AZ_END)}
{comparator_gates(READ_AZ_END + 0.1e-6)}
{core(MID_CODE)}
{PIXEL_OPTIONS}
"""
    nodes = {"outa": "outa", "outb": "outb"}
    control = f"""
foreach hold {' '.join(str(hold) for hold in holds)}
    foreach size 0 {VPIX_STEP:g}
        alterparam rst_hold = $hold
        alterparam vstep = $size
        reset
        tran 5n {seconds(READ_STOP)}
{measures(nodes, {"pre": READ_PRE, "post": READ_POST})}
        echo "point $hold $size $&outa_pre $&outa_post $&outb_pre $&outb_post"
    end
end
"""
    return deck("VPIXEL transfer to both ports", header, netlist, body, control)


def latch_probe(netlist):
    """The threshold probe of the latch NMOS on outm, found by its nets in the netlist."""
    circuits = subcircuits(Path(netlist).read_text(errors="replace"))
    found = devices_between(circuits, "cmp_sa", "outp", ("outm", "integm"))
    if len(found) != 1:
        raise NetlistError(f"cmp_sa has {len(found)} latch devices from outm to integm, not one")
    name, model, _ = found[0]
    return f"@m.xcmp.{name}.m{model}[vth]"


def calibration(header, netlist, record):
    """One calibration cycle: the 0.4 V VPIXEL step through the select switch, then one comparison.

    After the transient, the capacitance on each comparator input at the CRST
    release is taken from its admittance at 1 MHz.
    """
    body = f"""
{SUPPLIES}
Vpixhi vpix_hi 0 {{vdd - 0.7}}
{PIXELS}
{gate("vpsel", [(CAL_STEP, None)])}
{gate("vpselb", [(0, CAL_STEP)])}
Rrstgate bhi rst 1k
Rtx tx 0 1k
{az_gates(CAL_AZ_END)}
{comparator_gates(CAL_CRST_END, CAL_FIRE)}
{core(MID_CODE)}

* Current probes for the input capacitance
Iprobep 0 cmpp dc 0 ac 0
Iproben 0 cmpn dc 0 ac 0
{PIXEL_OPTIONS}
"""
    nodes = {"outa": "outa", "outb": "outb", "cmpp": "cmpp", "cmpn": "cmpn"}
    latch = latch_probe(netlist)
    control = f"""
set wr_vecnames
set wr_singlescale
save v(outa) v(outb) v(cmpp) v(cmpn) v(cmpclk) v(xcmp.integm) v(xcmp.integp) v(xcmp.tail) v(vdda) {latch}
tran 5n {seconds(CAL_STOP)}
{measures(nodes, {"pre": CAL_PRE, "post": CAL_FIRE})}
echo "step $&outa_pre $&outa_post $&outb_pre $&outb_post $&cmpp_pre $&cmpp_post $&cmpn_pre $&cmpn_post"
let latch_vth = {latch}
wrdata {record} v(cmpclk) v(xcmp.integm) v(xcmp.integp) v(xcmp.tail) v(cmpp) v(vdda) latch_vth

* Admittance of each comparator input at 1 MHz, at the reset state
alter iprobep acmag = 1
ac lin 1 1meg 1meg
let admittance = imag(1 / v(cmpp))
echo "admittance_p_s = $&admittance"
alter iprobep acmag = 0
alter iproben acmag = 1
ac lin 1 1meg 1meg
let admittance = imag(1 / v(cmpn))
echo "admittance_n_s = $&admittance"
"""
    return deck("One calibration cycle with its comparison", header, netlist, body, control)


def comparator_pair(header, netlist, device, gate_v, source_v, drain_v):
    """Thermal noise of one comparator input device at its bias while the comparator integrates."""
    body = f"""
Vgate g 0 dc {gate_v:.6g} ac 1
Vsource s 0 {source_v:.6g}
Vdrain dsupply 0 {drain_v:.6g}
* Drain current as a voltage, for the noise analysis
Vsense dsupply d 0
Hsense sense 0 Vsense 1
{device}
"""
    control = """
op
let gm = @m.xpair.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo "pair_gm = $&gm"
let current = i(vsense)
echo "pair_id = $&current"
noise v(sense) Vgate dec 10 1meg 10g 1
setplot previous
set wr_vecnames
set wr_singlescale
wrdata pair_noise.dat inoise_spectrum
"""
    return deck("Noise of one comparator input device while it integrates", header, netlist, body, control)


def noise(header, netlist):
    """The pair in hold for .noise, with the noise bench's own analyses."""
    body = f"""
{SUPPLIES}
Vpixhi vpix_hi 0 {{vdd - 0.7}}
{PIXELS}
{HIGH_RAIL}
* Hold phase: RST held on for FD's dark level, its noise left out; TX open
Rrstgate bhi rst 1k
Rtx tx 0 1k

* AZ switch held weakly on, so the summing node has a DC path
.param az_hold = 1.0
Vaz baz 0 {{az_hold}}
Raz baz az 1k
Vazb bazb 0 {{vdd}}
Razb bazb azb 1k
Rcrst bhi crst 1k
Rswap swap 0 1k
Rswapb bhi swapb 1k
Rcmpclk cmpclk 0 1k
{core(MID_CODE)}

* Unit capacitance at the corner, for the autozero kT/C
.param cu = {{sw_cap_mim_ca * (5 + sw_cap_mim_dw * 1e6) * (5 + sw_cap_mim_dw * 1e6)}}
Vcu cu_ff 0 {{cu * 1e15}}

* Probe current into each photodiode, for the FD gain
Iproba pda 0 dc 0 ac 0
Iprobb pdb 0 dc 0 ac 0

* Nominal input for the noise analyses, which report output noise only
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
{PIXEL_OPTIONS}
.options sparse
"""
    return deck("Read noise of the pair in hold", header, netlist, body, control_of(NOISE_BENCH))


def read(header, netlist, code_a, charge_a, charge_b, early=None, record=None, half=0):
    """One transistor read of the pair at the controller's timing, port A at a trim code and half step.

    With early (seconds after TX falls), both outputs are also measured at that
    instant. With record, FD of both pixels is written there for the transfer fit.
    """
    body = f"""
{SUPPLIES}
Vpixhi vpix_hi 0 {{vdd - 0.7}}
{PIXELS}
{HIGH_RAIL}
* Light while RST is high, in full-scale units
Ilighta pda 0 PULSE(0 {{{charge_a:g} * qfs / 1u}} 0.1u 10n 10n 1u 1)
Ilightb pdb 0 PULSE(0 {{{charge_b:g} * qfs / 1u}} 0.1u 10n 10n 1u 1)
{gate("rst", [(0, READ_RST_END)])}
{gate("tx", [(READ_TX, READ_TX_END)])}
{az_gates(READ_AZ_END)}
{comparator_gates(READ_AZ_END + 0.1e-6)}
{core(code_a, half)}
{PIXEL_OPTIONS}
"""
    nodes = {"outa": "outa", "outb": "outb", "fda": "xpixa.fd", "fdb": "xpixb.fd"}
    values = "$&outa_pre $&outa_post $&outb_pre $&outb_post $&fda_pre $&fda_post $&fdb_pre $&fdb_post"
    instants = {"pre": READ_PRE, "post": READ_POST}
    if early is not None:
        instants["early"] = READ_TX_END + early
        values += " $&outa_early $&outb_early"
    if record:
        analysis = f"""set wr_vecnames
set wr_singlescale
save v(outa) v(outb) v(xpixa.fd) v(xpixb.fd) v(cola) v(colb)
tran 1n {seconds(READ_STOP)} 0 2n
wrdata {record} v(xpixa.fd) v(xpixb.fd) v(cola) v(colb)"""
    else:
        analysis = f"tran 5n {seconds(READ_STOP)}"
    control = f"""
{analysis}
{measures(nodes, instants)}
echo "point {values}"
"""
    return deck(f"Transistor read of the pair, port A at code {code_a}", header, netlist, body, control)
