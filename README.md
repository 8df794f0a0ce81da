# Yarix

Yarix is a dual-port pixel read-out channel for a scientific line-scan imager on SKY130. It
reads two 4T pixels at once, each on its own single-ended port, and delivers the difference of
the two port outputs. Ripple and noise from the pixel supply (VPIXEL) and from the shared bias
reach both ports alike, so they cancel in the difference as far as the port gains match. At
start-up the controller steps VPIXEL by 0.4 V, compares the two port outputs on a StrongARM
comparator and trims the gain of port A against port B with a 6-bit capacitor bank.

Every analog block is a hand-written SPICE subcircuit in 5 V devices on VDDA (3.0 to 3.6 V).
The controller is synthesisable SystemVerilog on VDDL (1.62 to 1.98 V) and runs inside ngspice
through d_cosim with Verilator.

```
 VPIX_HI VPIX_LO                                  VREF      IREF
    |      |                                        |         |
  [vpix_sel] <- VPSEL                               |     [bias_gen] -> vbn vbnc vbp vbpc
    |  vpix (shared rail)                           |
    +--[pixel4t A]--cola--[col_load]   [cds_core: cds_amp A + cds_amp B]
    |                      \----------> cola          OUTA ----+------> next stage (1 pF)
    +--[pixel4t B]--colb--[col_load]    colb          OUTB ----|-+----> next stage (1 pF)
                           \---------->       TRIMA[5:0]       | |
                                                 SWAP, CRST -> [cmp_input] swap, 8 Cu, reset to VREF
                                                                  |
                                                     CMPCLK -> [cmp_sa] -> CMP (VDDL) -> controller
 controller (logic/ctrl.sv) -> RST TX SEL AZ CRST VPSEL SWAP CMPCLK TRIMA -> [ls_up] x14 -> VDDA gates
```

## Trim without comparator offset

The comparator sees each port output through an 8 Cu coupling capacitor that is reset to VREF
after autozero, so it compares only the two output steps and never the ports' own offsets. Two
successive-approximation registers run in step. One decides with the comparator inputs
straight and the other with them swapped, each at its own trial code. The straight register
settles where the step difference equals minus the comparator offset and the swapped one where
it equals plus the offset, so the rounded mean of the two codes, which the controller loads into
the bank, is the match with the offset removed. The last decision of each register is a
majority of three comparisons, and CLIP is raised when either register ends at code 0 or 63.

## Results

Every figure below is from `.ci/run` on commit 780bf75, in a fresh clone, whose cells,
layout and decks are the ones here. The CDS core is drawn and extracted in every bench that
holds it. The other blocks are schematic netlists with junction areas and estimated wire loads,
which is why the sign-off labels these rows "on the schematic". The stability bench runs
ota_fc and cds_net as schematics, with the extracted wiring of the summing node and the output
as loads, because its probe must sit between the two cells. Rows whose parts are not built yet
are listed in `signoff/pending`.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| linear_range, FD swing covered (V) | at least 0.8 | 0.882 | 0.851 | 0.910 | extracted core, linearity |
| inl, worse port (% FS) | at most 2 | 0.059 | 0.084 | 0.035 | extracted core, linearity |
| read_noise, differential at FD (uV rms) | at most 700 (450 stretch) | 294 | 261 | 339 | extracted core, noise (.noise estimate) |
| settling to 0.1%, slower port (us) | at most 2 | 1.07 | 1.02 | 1.17 | extracted core, settling |
| core_settling, core alone (us) | at most 2 | 0.68 | 0.74 | 0.65 | extracted core, core (signoff/core.toml) |
| stability, phase margin (deg) | at least 60 | 86.2 | 88.4 | 85.0 | schematic OTA and network with extracted wiring, stability |
| trim_mismatch, worst of 5 mismatch samples (%) | at most 0.5 | 0.061 | 0.080 | 0.081 | extracted core, channel |
| read_typical and read_corners, track_err_pct (% FS) | at most 3 | 0.86 | 1.02 | 0.70 | extracted core, channel |
| power of the pair (uW) | at most 400 | 236 | | | extracted core, channel |
| dynamic_range, model_agreement, ripple_rejection | | | | | model not built |
| logic_bench, logic_bench_cases, logic_reset | | | | | logic bench not built |
| flow_routed, flow_slack_slow, flow_slack_fast | | | | | flow not built |

The drawn core measures 280.0 um x 213.9 um (59,891 um2, cds_core.area_um2), and its
extracted wiring adds 4,464 fF (cds_core.wiring_fF, capacitance only). It passes DRC in the
kit's KLayout deck and Magic's full rules and matches its schematic in LVS. doc/cds_core_layout.png
shows it, drawn by doc/plot_layout.py from `make layout-png`.

The channel bench trims the port mismatch that the fixed-seed mismatch samples draw. Before
trim it ranged from 0.012% to 0.086% over the 15 samples, and the search ended at codes 31 and
32 with CLIP low in every run. In the nominal runs the ports match near code 31.99 and the
search ends at 31, which leaves 0.094%. That is the bank's one-code bracket, explained in
doc/design_review.rst with the runs that take the search to codes 9, 55 and the end of the bank.
After a full-scale read, the next dark read shows 0.09% of its step (lag_pct at tt).

The noise estimate at tt splits as follows (differential at FD, uV rms): SF 62, column loads
73, OTAs in hold through the CDS transfer 213, other devices 30, and the autozero release of
each port 125 (kT/C of the summing node 65 and the OTA's sampled noise 106). The noise bench
leaves out the reset transistors and autozero switches, which are open in a real hold, and any
device whose kit model gives a negative or undefined density, and it names each one in its
log. In the extracted core it finds the OTAs and the autozero switches by their nets.

That run of `.ci/run` took 738 s on 8 cores. The longest channel run in it took 262 s, and the
channel bench's time-out is 25 minutes.

## Running it

You need the tools of this machine's image (ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT`) and the sign-off command
`signoff`, which is installed separately and which this project does not contain. Only a `signoff run` that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

On a fresh machine, run the whole channel at the typical corner and print its figures with

    python3 -m pip install scipy pytest matplotlib && make channel

and pass the measurement tests with

    python3 -m pip install scipy pytest matplotlib && make test

`make layout` draws the core into build/layout/cds_core.gds, and every bench that holds
cds_core simulates its extracted netlist. `make sim BENCH=linearity CORNER=slow` runs any one
bench at one corner, and `make signoff` runs the whole sign-off of both configurations,
signoff/yarix.toml for the channel and signoff/core.toml for the drawn core, as CI does in
`.ci/run`.

Two longer runs stay outside CI, and their results are in doc/design_review.rst.
`make trim-range` runs the whole channel at tt three times with a port gain difference made in
the testbench (about +2%, -2% and +6%), and `make crossings` runs every bench once at the
crossings of process, supply, temperature and passives. Their configurations sit in
signoff/trim/ and signoff/crossings/, where `.ci/run` does not look.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and channel.spice, the whole IP |
| benches/ | ngspice decks, one a bench, and the bench-only photodiode model |
| layout/ | the Magic script that draws the core, with its array and OTA |
| logic/ | the controller and its d_cosim wrapper |
| yarix/ | measurements in Python, and each bench's post-processing |
| tests/ | tests of the measurements, and in tests/cases/ the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review, the design failures and the core's layout plot with its script |
