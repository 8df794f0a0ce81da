# Design failures

Each entry gives what failed in a first-cut run at the typical corner or in a
block's own check, why it failed, and how it was fixed.

## Pixel

**Reset feedthrough of 0.33 V at FD.** With RST at W 1 um and a 2 um2 SF gate, FD was only
3.1 fF. RST was narrowed to W 0.42 um and the SF grown to W 6 um, L 3 um (FD about 8 fF),
which brought the feedthrough to 57 mV.

**7% lag after a full-scale read.** The TX source junction and overlap on the floating empty
photodiode node let the falling gate push charge into the well, and the next read moved it out.
TX went to W 0.42 um, and its source junction is left to the photodiode model because the
photodiode is that diffusion. Lag fell to 0.8%.

**Mirrored charge pairs read up to 17 mV apart, from 0.9% lag.** With identical ports at tt,
charges of (0.95, 0.05) read +1248.2 mV and (0.05, 0.95) -1230.7 mV, which set track_err_pct
at 1.08% (1.59% at slow). A deck of consecutive reads without the controller showed a 0.05 read
12 mV larger after a full-scale read than after a dark one. The 5 V NMOS transfer gate ended
each transfer in subthreshold, so the empty photodiode node stopped at a level that followed
the FD level of that read, and the charge that TX returned to the photodiode as it turned off
followed it too. TX is now a native nfet_05v0_nvt (W 0.42 um, L 0.9 um), which stays in strong
inversion up to the FD level and leaves the same residue after every read. The mirrored pairs
now agree within 2 mV, and the channel bench prints the lag as lag_pct.

**A dark read came out at full scale.** With RST off at the operating point, FD floated low and
pulled the photodiode below its pinning level, so it held 5.7 fC. Benches now start with RST high.

**FD drooped 1.4 mV/us and the photodiode filled at the operating point.** The default gmin of
1 pS sits across every junction on FD and on the photodiode node. Benches set gmin to 1e-15.

**FD steps were irregular by up to 20% for equal charge steps.** The default chgtol of 1e-14 C
is coarse for charges of a few fC. Benches set chgtol 1e-19, abstol 1e-15 and reltol 1e-4.

## VPIXEL select

**Only 0.6 ns of non-overlap.** Symmetric delay inverters tripped early on the slow edge of the
switch gate. Skewed, starved inverters (L 4 um) now trip late and give 2.7 to 3.8 ns.

## OTA and CDS amplifier

**Gain fell to 47 dB cold.** Impact-ionisation current from the PMOS output cascode into its
VDDA well lowered the output resistance to about 2.5 MOhm. Each PMOS cascode, and the vbpc
replica in bias_gen, now has its well on its own source, which restored at least 73 dB.

**GBW at slow was 7.3 MHz with the real 1.9 pF hold load.** The tail went from 10 to 12 uA and
the folding sinks from 10 to 11 uA, giving 8.55 MHz.

**The stability bench's first OTA gain and GBW were wrong.** With a high-impedance OTA output,
the voltage-injection ratio is not the OTA gain. The bench now takes the OTA gain as the loop
gain over the feedback factor.

**1 TOhm DC resistors in the loop replicas were swamped by gmin.** They are now 10 GOhm, which
puts the DC corner near 40 Hz.

## Comparator and level shifter

**Comparator decisions were wrong at reltol 1e-3.** The solver tolerance was about 1.4 mV on a
1.4 V input. Decks in which the comparator resolves a fraction of a millivolt set reltol 1e-4
or tighter.

**Kickback through weak input switches made an offset that the swap cannot cancel.** Near
1.45 V at slow, 5 V NMOS and PMOS gates of W 1 and 2 um were nearly off, and the common-mode
kickback read the port difference as offset (0.14 mV per mV, same sign in both swap states).
The switches are now native NMOS of W 4 um, L 0.9 um beside PMOS of W 4 um, L 0.5 um, which
leaves 0.010 mV per mV at slow.

**Latch devices at 2 um x 1 um left little offset margin.** The offset was 2.34 mV rms over 12
samples at tt. Latch devices of 4 um x 2 um give 2.0 mV rms over 20 samples.

## Drawn core

**The second device of each matched cascode pair was missing.** Magic's generator refused to
place a cell with the same parameters on top of the first, so the OTA's right-hand PMOS and NMOS
cascodes never appeared and LVS found 9 of 11 devices. Each device is now generated at its own
spot away from the drawing and then moved into place.

**Contact and metal1 spacing errors at the guard-ring corners.** Guard-ring vias on all four
sides of the four-finger PMOS devices crowded the ring corners. The vias are drawn on the left
and right sides only, where the wiring lands.

**The two summing nodes were shorted.** In rows where both halves' metal4 summing tracks cross to
the other port's spine, their pieces overlapped at the array's centre. One track now steps up to
the free upper slot before it dips, and which one alternates from row to row, so both ports keep
the same wiring (159.2 fF and 159.1 fF extracted).

**Metal3 spacing to the MIM plates.** The bottom-plate tracks are separate metal3 pieces, so the
wide-metal spacing (0.4 um) and the 1.34 um spacing to capm apply, and via pads stuck out 0.04 um
past the track. The gap to the plate went from 3.73 to 3.95 um and to the cap from 4.57 to 4.7 um.

**Metal1 spacing at the switch transistors.** An added gate pad sat 0.1 um from the source and
drain strips, and a 0.125 um notch was left between the terminal pads and their risers. The pad
was dropped and the jog widened to the pad width. The vss and vdda risers of each switch block
were moved past the last PMOS, where one had landed 0.4 um from a terminal wire.

**The OTA came out 200 times too small in the first top cell.** The box read back after the
OTA was drawn was in microns, most likely because of the top script's own snap setting. The top
script now sets internal units and snap after each draw.

**Port A's bank coupled into both summing nodes.** On the extracted core at tt, moving port A's
code from 32 to 31 moved port A's step by only -0.018% and port B's step, at a fixed code, by
+0.098%. The metal4 summing tracks crossed the metal3 bit and column tracks (about 0.1 fF a
crossing), a summing track and the other port's bridge track shared a channel 0.4 um apart
(3.2 fF), the bridge bus lines lay beside vref and cola on one bridge only (26.5 fF and 19.5 fF),
and the two bridges shared 65 fF along their spines and across the rows. Magic extracts edge
coupling out to 8 um, and a metal4 edge and a metal3 edge are each stopped only by a shield on
their own layer. Channels that a summing track crosses or faces now carry their tracks on metal2
and their jumpers on metal1 under a metal3 sheet on vss. A vss track in a new middle slot of each
row channel, over a metal3 strip where a summing unit faces other nets, follows every bridge
track and separates the summing units from the rows beside them. The centre gap keeps the
channels 8 um from the summing spines, a metal3 plate covers the bus under the spines, and vss
lines flank the bridge bus lines and run between the bridge spines. No bit, bridge or column
line now has more than 0.05 fF to a summing node other than through its own units, the bridges
share 2.6 fF, and port B's step moves by at most 0.01% for port A's codes 31, 56 and 7. The summing
nodes carry 86 fF to vss instead of 27 fF and the bridges 223 fF instead of 66 fF, which moved
the settling time at tt from 1.047 us to 1.073 us.

**The two ports' output-to-summing wiring differed by 0.13 fF.** With the bank coupling gone,
port B's step at equal codes read 0.028% below port A's. The vref, vdda and vss lanes from the
level lines ran on port A's side only, so port B's output lane beside its summing spine had
no neighbours to screen it. Each shared level line now has a lane on both sides, and both
ports read 28.715 fF.

**Metal3 spacing at the foot of the sheets.** The via pads where the tracks step up to metal3
sat 0.36 um below a sheet wider than 3 um, which needs 0.4 um. The step moved to 0.8 um below the
sheet. A later metal3 fill under the centre touched the sheets at one corner only, which failed
width and spacing, so it now overlaps them by 1 um.

**A half-area half step left 0.049% in the nominal runs.** The first half step was a unit of
half the area (W 5 um, L 2.5 um), half of the bank's mean step. With identical ports the match
lies at about code 31.995 (port A is 0.0027 mV larger at code 32 on the extracted core), both
registers end at 31, and the controller loads 31 and the half step. On the extracted core the
carry from code 31 to 32 is 0.67 mV at the comparator against 0.56 to 0.61 mV for the other
steps, so a half step of 0.318 mV left 0.35 mV, -0.049% at tt (`signoff sim signoff/yarix.toml
channel --corner tt --samples 0`). The loaded code lies within the larger of the half step and
the step less the half step, so the half step is now half of the largest step (L 2.65 um), and
the same run leaves -0.047%.

## Drawn comparator

**The first comparator came out 200 times too small.** The script divided the generator's
FIXED_BBOX by 200 as if it were in internal units, but Magic reports it in the units set at the
time, which were microns. The ring sizes are now read as they come.

**Abutted device rings broke the high-voltage implant spacing.** Two nfet_g5v0d10v5 cells placed
ring on ring left their HVNTM layers 0.68 um apart (0.7 um needed), and pfets of different
heights overlapped their tap rings partly. Every device now keeps 1 um between ring lines. The
vdda pfets share one n-well drawn over them, because separate wells would need 2 um between
them and the row would not fit beside the vddl inverters.

**Contact spacing errors at the ring corners.** Ring vias on the top or bottom side as well as
the left and right sides crowded the corners (mcon.2, met1.1), as in the core's OTA. The rings
carry metal1 on their left and right sides only, and the vss lines and the vdda rail meet the
ends of those sides.

**The tail's vss stub stopped 0.115 um short of the ring's metal.** Without the ring's bottom
vias, the ring side's metal1 starts above the ring line. The stub now reaches 0.3 um past it.

**The extracted comparator had a systematic offset of -0.86 mV.** The schematic's was -0.001 mV.
In the lower quad row both integrating nodes cross the pair, integm's track 1 um above the centre
and integp's 1 um below, and integp extracted 0.09 fF more to vss. The offset moves by about
11 mV per fF of difference between the two nodes. Swapping the two tracks gave +0.27 mV, and
integm's track 0.9 um below the centre with integp's 1 um above balances the nodes within 0.02 fF,
which leaves -0.03 mV at tt, +0.05 mV at slow and -0.13 mV at fast.

## Benches

**The channel bench's initial conditions missed the bridge nodes.** After the capacitor network
moved from cds_amp into cds_net, the deck still set xchan.xcore.xampa.bridge, which no longer
exists, and ngspice's warning voided every channel run. The deck now sets the node inside
cds_net.

**The channel bench's start nodes vanished in the extracted core.** Its .ic named the summing and
bridge nodes by their schematic paths, which the flat extracted netlist names xampa_sum and
xampa_xnet_bridge. The operating point then failed into a transient start and the run was void.
The .ic now uses the extracted names.

**The comparator bench never saw its decision flip.** In ngspice's control language `>` and `<`
redirect output and input, so `let expected = $bound > 0` wrote a file and left the bound
itself in the vector. The deck compares with `gt` and `lt`.

**The locked offset row sampled the typical corner only.** A row with samples and no corners
runs its samples at tt alone. signoff/comparator.toml adds a row with the same figure and limit
over the same 20 seeds at tt, slow and fast.

## Controller flow

**The select output came out tied low.** SEL is a register written only under reset, so it
holds 1. Yosys's slang frontend turned it into an unknown, and the netlist then tied it to 0,
the opposite of its reset value. The flow now reads the RTL with Yosys's own frontend, which
gives the constant 1.

**Synthesis aimed at a 20 ps clock.** The flow passes the SDC's period to ABC in picoseconds,
so a period of 20 (ns) became 20 ps. flow/config.mk gives ABC_CLOCK_PERIOD_IN_PS = 20000.

**Synthesis mapped against the typical Liberty.** The platform sets LIB_FILES to its typical
view after the design's configuration is read. The configuration overrides it with the slow
corner's view, so the netlist is sized for the corner that sets the setup slack.

**The flow's slack merged both corners.** The stock reports give one worst slack over the slow
and fast views loaded together. flow/run_flow.py retimes the final database in OpenSTA with
one corner's Liberty at a time, and reads setup and hold from those reports.

**A flow time-out left OpenROAD running.** Ending only make left its child running. The script
starts the flow in its own process group and ends the whole group.

## Model bench

**The comparator's noise run stopped at its first analysis.** Its input source had no AC value,
so ngspice had nothing to refer the noise to. The source now carries ac 1.

**The second input admittance read back empty.** ngspice drops a vector once the next analysis
starts, so each admittance is now printed as soon as it is computed.

**A settling fit could take a moving output as its final value.** The fit now refuses a step
that still moves in the last fifth of its window.

**The model read 1.8% high at full scale once its FD capacitance came from half scale.** The
FD step of the pixel sweep at tt grows by 0.206, 0.203, 0.199 and 0.195 V for each quarter of
full-scale charge, so the conversion gain falls 3.6% across the swing. The linearity bench does
not see this, because it judges the output against the FD step and not against charge. The model
now takes the FD step as a quadratic in charge fitted up to half scale (c_fd and fd_bow), and the
full-scale read at tt then agrees within 0.54% at code 0, 0.44% at the search's code 32 and 0.35%
at code 63.

**The model ran 11% ahead of the transistors 240 ns after TX fell.** It moved FD to its final
level at TX's rising edge, while on transistors at tt FD sits 170 mV above its final level at the
end of the transfer pulse and, after TX falls, approaches it with a time constant of about
110 ns as the column settles. The output at that instant was still 3.7% short of its final value.
The model now holds FD above its final level while TX is high, drops it to a tail when TX falls
and lets the tail decay, with each level an affine function of the FD step. Both laws and the tail's
time constant are fitted from two transistor reads of the pair at half-scale charge (one port
dark in each). The early sample then agrees within 0.62%.

**Each model read gave two early samples.** The early sample was taken on TX's falling edge in the
testbench, and Icarus puts zero-width pulses on the controller's outputs at a clock edge. TX is now
taken at mid clock, as every other sample is.

**Icarus refused the model's table of parameter names.** Icarus 13 has no unpacked array
parameters and compared strings wrongly in a case statement, so every name read as unknown and the
check failed on a good file. The names sit in a plain string array and an if chain.

**The model ran ahead of the transistors three time constants after TX falls.** The early
sample of the model bench compares the share of the full-scale difference that the model and
a transistor read have reached about three amplifier time constants after TX falls (240 ns at
tt and fast). In the first whole run (`.ci/run` on commit d6e3eab) it left model_agreement at
1.79% at fast against the 1% limit (0.45% at tt). At fast the transistor output was still
410 mV short of its final level as TX fell and 70 mV short at 240 ns, the model only 44 mV.
FD drops back by the transfer gate's kick as TX falls, and the column can follow only as fast
as its 8 uA load discharges it against the CDS input, about 1.9 V/us, which the core's column
step from a source never shows. The model now limits the column's fall to the rate measured in
the half-scale transfer reads (fd_fall_a, fd_fall_b), which brought fast to 1.06%, tt to 0.22%
and slow to 0.62% (`signoff sim signoff/yarix.toml model --corner fast`, and tt and slow). What
is left at fast is the FD tail. Fitted from the dark and half-scale reads it decays with 123 ns,
while a full-scale read at fast decays with 131 ns and starts 6% higher, so the model is still
0.3 to 0.4% of full scale ahead at 240 ns. A time constant that follows the charge moved, taken
from the same two reads, gives 124 ns at full scale and cannot close the gap, and fitting the
tail at full scale would make the full-scale comparison check itself. A third run took the kick,
tail and column fall from a three-quarter-scale read instead of the half-scale one: the column
then fell at 2.48 V/us and the tail decayed with 122 ns, and fast rose to 1.29%, so the
half-scale fit was kept. model_agreement at fast is pending at 1.06%.


## Noise check

**The first seeded transient read 5.4 mV rms against a 249 uV estimate.** The current source that
stands for the autozero switch's channel noise stayed on through the hold, so it charged Cf as a
random walk in every read. Gated by AZ, the source still read 234 uV against the 180 uV of
the kT C_sum term, because it kept the on-conductance's noise current while the switch opened and
its resistance rose. Each switch device's noise current now follows the square root of its
conductance, taken from its overdrive in triode, and the switch alone reads 126 uV. The first run
was also killed for memory at 8 GB because it kept every node at 1 ns steps, and the deck now
saves port A's output alone.


## Core strip

**Both ports in every row could not be wired in a 40 um strip.** The first plan kept the first
release's rows, each holding units of both ports. With three unit columns and the 1.34 um
spacing that the kit keeps between a MiM cap and unrelated metal3, the strip leaves no room
between columns for top-plate lines, so every top plate must reach its spine through the
channel between rows. A row whose outer units belong to different ports sends one track left and
one right across the whole row, and the centre unit then needs a third track that the channel
cannot take. Each row now holds one port, its three units on one top net, and the port rows run
A B B A down the strip, so one track a row suffices and every group of each port still has its
centroid at the centre. The y histograms of the two ports interleave by rows instead of being
identical.

**The first strip's switches had every gate floating.** LVS found 30 gate nets with one device
each. The script found a device's gate pad by searching metal1 above its strips, and the search
box reached the next row's rail, so the gate jumper was drawn between the pad and the rail. The
search now ends a little above the device's own width.

**The half-step units' top plates were open.** The rise from each unit's top plate into its
channel started 0.7 um below the top of a whole unit's contact, which the shorter half-step unit
does not reach. The rise now starts at the unit's centre.

**An output label off its line made an extra net.** LVS counted 72 nets against 71, because the
outb label sat 1 um left of the short metal3 line that it was meant to name. The labels of both
outputs now sit at their lines' middles.

**The first strip's trim step was 1.7 times too large.** In the first CI run of the strip
(commit cb2cb8b) every channel run started 0.04% to 0.14% from a match and ended 0.04% to 0.28%
on the other side, because one code moved the gain by 0.16% instead of about 0.09%. The
extraction showed 40 fF between each port's summing and bridge spines, which run side by side
on metal5 over the dummy column for the whole strip, in parallel with the 54 fF bridge
capacitor. No spacing that the dummy column allows brings that below about 30 fF, so the bridge
capacitor is now a short unit (5 um x 2 um, about 23 fF) that makes one unit with the spines'
36.6 fF. The same run also failed the model and logic benches, whose block runs measured the half
step as large as a whole step.

**Turning the bridge capacitor's top plate to the bridge coupled the other port's bits into a
summing node.** With its bottom plate on the summing node, every bottom-plate track that ran
under that unit coupled into the summing node directly, without the bridge's division by about
70: port A's half-step track gave port B's summing node 1.3 fF, three times the half step's
own weight. The bridge capacitor keeps its top plate on the summing node and reaches its spine
on metal5 over its own row, and the unit sits in an outer column with its top plate turned to
the dummy column.

**Via2 landed inside the MiM caps.** The unit's contact margin was taken from the placed probe
cell's box in the parent, which is offset from the cell's own origin, so every bottom-plate via
sat 1 um inside the cap. The margin is now read from the cell's own box and fixed box.

**On the strip the trim ends past the match.** With the bridge coupling repaired, the channel at
tt (`signoff sim signoff/yarix.toml channel --corner tt` on the strip of commit abc03da) starts
0.021% to 0.173% below a match and ends 0.028% to 0.100% above it, so the search settles one to
two codes above the code at which the reads match. The calibration therefore sees port A about
0.1% further below port B than a read does. In the CI run on commit 8df45c4 every one of the 18
channel runs ends 0.028% to 0.116% past the match with port A's gain high. The first release
ended every run within 0.042%, and the README and datasheet carried that figure, a half-step
bound of about 0.045% (0.048% on the transistors) and the first release's model agreement after
the strip had replaced that core. The design review of the core strip (findings F1, F3 and F6)
gives two causes. CRST falls one clock after AZ (ticks 10 and 11 of a calibration cycle in
logic/ctrl.sv), while the two ports still settle from the autozero release, each differently, so
in the cycle without the step the comparator sees a drift of port B over port A that SWAP does
not reverse, and the search nulls gain plus drift. The array's dummy ring and a metal2 shield
net extract with no connection to vss (in the CI run on commit 8df45c4 the 130 dummy units share
one net with no other device, and the metal2 shield net is held only by a 1e15 ohm resistor to
ground), and through them each bit that port A switches also raises port B's gain (bit 5 by
about 1.6%). The direct couplings from one port's bank lines to the other port's summing node
(port B's bit 5 to port A's 1.5 fF, port A's bit 5 to port B's 0.7 fF), which were suspected
first, have not been measured apart from these. The review's fixes are to tie the ring and the
shields to vss, to mirror port B's autozero gate lines as port A's and to let CRST fall about
three clocks after AZ. None is made yet, and trim_mismatch stays met (at most 0.5%).
