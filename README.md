# Yarix

Yarix is a dual-port pixel read-out channel for a scientific line-scan imager on SKY130. It
reads two 4T pixels at once, each on its own single-ended port, and delivers the difference of
the two port outputs. Ripple and noise from the pixel supply (VPIXEL) and from the shared bias
reach both ports alike, so they cancel in the difference as far as the port gains match. At
start-up the controller steps VPIXEL by 0.4 V, compares the two port outputs on a StrongARM
comparator and trims the gain of port A against port B with a 6-bit capacitor bank and a
half-step element.

Every analog block is a hand-written SPICE subcircuit in 5 V devices on VDDA (3.0 to 3.6 V).
The controller is synthesisable SystemVerilog on VDDL (1.62 to 1.98 V) and runs inside ngspice
through d_cosim with Verilator.

```
 VPIX_HI VPIX_LO                                  VREF      IREF
    |      |                                        |         |
  [vpix_sel] <- VPSEL                               |     [bias_gen] -> vbn vbnc vbp vbpc
    |  vpix (shared rail)                           |
    +--[pixel4t A]--cola--[col_load]   [cds_core: cds_amp A + cds_amp B]  (drawn)
    |                      \----------> cola          OUTA ----+------> next stage (1 pF)
    +--[pixel4t B]--colb--[col_load]    colb          OUTB ----|-+----> next stage (1 pF)
                           \---------->   TRIMA[5:0], TRIMAH   | |
                                                 SWAP, CRST -> [cmp_input] swap, 8 Cu, reset to VREF
                                                                  |
                                                     CMPCLK -> [cmp_sa] (drawn) -> CMP (VDDL) -> controller
 controller (logic/ctrl.sv) -> RST TX SEL AZ CRST VPSEL SWAP CMPCLK TRIMA TRIMAH -> [ls_up] x15 -> VDDA gates
```

The blocks marked drawn, and col_load and ls_up, are drawn in Magic at the 40 um slice pitch
and simulated extracted in every bench that holds them.

## Trim without comparator offset

The comparator sees each port output through an 8 Cu coupling capacitor that is reset to VREF
after autozero, so it compares only the two output steps and never the ports' own offsets. Two
successive-approximation registers run in step. One decides with the comparator inputs
straight and the other with them swapped, each at its own trial code. The straight register
settles where the step difference equals minus the comparator offset and the swapped one where
it equals plus the offset, so the mean of the two codes is the match with the offset removed.
Both registers floor their crossings, so the controller loads their sum plus one in half steps:
bits 6 to 1 of that sum drive the bank and bit 0 a half-step element on port A's bridge. The
last decision of each register is a majority of three comparisons, and CLIP is raised when
either register ends at code 0 or 63.

## Results

The rows trim_mismatch and model_agreement are from `.ci/run` on commit 8df45c4, on the 40 um
core strip that ships, with the comparator, the column load and the level shifter drawn as well.
That run ended SIGNOFF PASS for the comparator, core, load and shifter configurations and
SIGNOFF OPEN for signoff/yarix.toml, whose unmet row is model_agreement at every corner (below
and in signoff/pending). The other rows are from `.ci/run` on commit 3c9d59a, on the first
release's core, with the core and the comparator drawn. Both runs were made in a fresh clone
with an empty HOME. The pixels, bias, VPIXEL select and comparator input are schematic netlists
with junction areas and estimated wire loads, which is why the sign-off labels the channel's
rows "on the schematic". The stability bench runs ota_fc and cds_net as schematics, with the
extracted wiring of the summing node and the output as loads, because its probe must sit between
the two cells.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| linear_range, FD swing covered (V) | at least 0.8 | 0.882 | 0.851 | 0.910 | extracted core, linearity |
| inl, worse port (% FS) | at most 2 | 0.059 | 0.084 | 0.036 | extracted core, linearity |
| read_noise, differential at FD (uV rms) | at most 700 (450 stretch) | 296 | 259 | 348 | extracted core, noise (.noise estimate) |
| settling to 0.1%, slower port (us) | at most 2 | 1.08 | 1.02 | 1.18 | extracted core, settling |
| core_settling, core alone (us) | at most 2 | 0.69 | 0.75 | 0.65 | extracted core, core (signoff/core.toml) |
| comparator_offset, worst of 20 samples (mV) | at most 7.5 | 4.02 | 3.86 | 5.07 | extracted comparator, comparator (signoff/comparator.toml) |
| stability, phase margin (deg) | at least 60 | 86.2 | 88.4 | 85.0 | schematic OTA and network with extracted wiring, stability |
| trim_mismatch, worst of 5 mismatch samples (%) | at most 0.5 | 0.100 | 0.075 | 0.116 | extracted strip, comparator, load and shifter, channel |
| read_typical and read_corners, track_err_pct (% FS) | at most 3 | 0.83 | 0.99 | 0.69 | extracted core and comparator, channel |
| power of the pair (uW) | at most 400 | 236 | | | extracted core and comparator, channel |
| dynamic_range (dB) | at least 60 | 68.9 | 70.0 | 67.4 | model, model |
| model_agreement, worst of four comparisons (%) | at most 1 | 5.38, unmet | 4.74, unmet | 6.16, unmet | model against the extracted strip and comparator, model |
| ripple_rejection at 1 kHz (dB) | at least 60 (stretch) | 104.0 | 105.4 | 102.2 | model, model |
| logic_bench failures of 29 cases, reset unknown bits | 0, at least 8 cases, 0 | 0, 29, 0 | | | RTL in Icarus around the model, logic |
| flow_routed violations, slack slow and fast (ns) | 0, at least 0 | 0 | 0.150 | 0.274 | stock OpenROAD flow on sky130hd, flow |

On the strip the 18 channel runs (three nominal and 15 mismatch samples) end 0.028% to 0.116%
from a match, 13 of them over 0.05%, every one with port A's gain high. The nominal runs end
0.090% from it at each corner. The datasheet's known limits give the two causes, the autozero
release still settling when CRST falls and the floating dummy ring and shield nets, and the
residual stays in signoff/pending (slice:trim_residual).

model_agreement is the worst of four comparisons of the model with transistor reads: the
full-scale difference at codes 0 and 63 and at the search's code and half step, and the share of
it reached 240 ns (about three time constants) after TX falls. On the strip it is unmet at every
corner, because the model's parameters are not reworked for the strip, whose floating dummy ring
and shield nets also move each port's gain and trim step. You should not take the model's
dynamic range and ripple figures as within 1% of the strip's transistors. The row stays in
signoff/pending.

While RST is low FD floats, and VPIXEL reaches each port only through the source follower,
mostly over its gate-drain overlap onto FD, with a transfer of about 0.24. The trim matches the
ports on a step taken with RST high, so it cannot correct a difference between the two ports'
hold transfers. ripple_rejection is printed at the worst difference over six fixed-seed runs of
the kit's mismatch models (0.17% at fast), and the model bench also prints it at three sigma of
those runs (98.3 dB at fast) and at a stated 1% difference (87.3 dB at fast). The kit's mismatch
varies the devices' thresholds and not their overlap capacitances, so you should take the
figure at 1% as the design value until the overlap's matching is known.

The datasheet, doc/datasheet.md, gives the pins, operating conditions and timing, the model's
parameters at each corner, the logic bench's cases, the crossings, the curves (output against
FD past the knee, INL, settling, the noise spectrum with its Lorentzian fit, a trim search and
the ripple transfer) and the known limits. doc/noise_estimate.md explains the read noise
estimate and its transient check.

| drawn block | size | area (um2) | extracted wiring (fF) | configuration |
|---|---|---|---|---|
| cds_core, both CDS amplifiers and their array, a strip at the 40 um slice pitch | 40.0 um x 610.0 um | 24,399 | 5,476 | signoff/core.toml |
| cmp_sa, StrongARM comparator at the 40 um slice pitch | 40.0 um x 41.9 um | 1,676 | 107 | signoff/comparator.toml |
| col_load, one port's cascoded sink, two to the slice | 20.0 um x 5.0 um | 100 | 15 | signoff/load.toml |
| ls_up, one level shifter, seven in 40 um x 29.2 um | 20.0 um x 7.3 um | 146 | 24 | signoff/shifter.toml |

Each passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic in
LVS, and the figures are from `.ci/run` on commit 8df45c4. The wiring is capacitance only.

Five planted faults are in the configurations. A reference NMOS of every trim switch on the
bit's true gate (LVS of the core), a metal3 strap from the column load's cascode gate to its
sink gate (LVS of the load) and the swapped register's decision left uninverted (logic_bench)
are caught. A column-load cascode gate tied to the column line (linear_range) is pending,
because it patches the load's schematic while every bench simulates the drawn load. A 4-unit
feedback array drawn and netlisted together (model_agreement) is pending, because its row
already misses at every corner without it.

That run of `.ci/run` took 900 s on 8 cores. The channel configuration took 11 minutes of it, a
model bench run about 80 s a corner and the logic bench, with its own block runs, about 60 s.

## Running it

You need the tools of this machine's image (ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Magic, Netgen, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the
sky130A PDK under `$PDK_ROOT`) and the sign-off command
`signoff`, which is installed separately and which this project does not contain. Only a `signoff run` that ends in
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list in `signoff/pending`.

On a fresh machine, run the whole channel at the typical corner and print its figures with

    python3 -m pip install scipy pytest matplotlib && make channel

and pass the measurement tests with

    python3 -m pip install scipy pytest matplotlib && make test

`make layout` draws the core, the comparator, the column load and the level shifter into
build/layout/ (cds_core.gds, cmp_sa.gds, col_load.gds and ls_up.gds), and every bench that holds
any of them simulates its extracted netlist. `make sim BENCH=linearity CORNER=slow` runs any one
bench at one corner, and `make signoff` runs the whole sign-off of the five configurations,
signoff/yarix.toml for the channel and signoff/core.toml, comparator.toml, load.toml and
shifter.toml for the drawn blocks, as CI does in `.ci/run`. `make layout-png` draws the four
blocks at one scale into doc/drawn_layout.png.

Longer runs stay outside CI, and their results are in the datasheet and in
doc/design_review.rst. `make trim-range` runs the whole channel at tt three times with a port
gain difference made in the testbench (about +2%, -2% and +6%), `make crossings` runs every
bench once at the crossings of process, supply, temperature and passives, `make
crossings-comparator` runs the comparator's 20 samples at the same crossings, and `make knee`
sweeps both ports past the knee at the three corners. `make noise-check` runs the seeded
transient check of the read noise estimate at one corner. Their configurations sit in signoff/trim/,
signoff/crossings/ and signoff/datasheet/, where `.ci/run` does not look. `make model-codes`,
`make model-spectrum` and `make model-ripple` run the model over all 64 codes, over 32768 reads
and over ripple from 100 Hz to 100 kHz, with the parameters that `make model-parameters` writes
into model/parameters_tt.txt from the tt block runs. `make logic-bench` and `make flow` run the
logic bench and the controller's OpenROAD flow by hand, and `make datasheet-curves SPEC=...`
draws the datasheet's curves from a sign-off run's records.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and channel.spice, the whole IP |
| benches/ | ngspice decks, one a bench, the bench-only photodiode model, and the logic bench and reset test |
| layout/ | the Magic scripts that draw the core strip, with its array, switches and OTA, the comparator, the column load and the level shifter |
| logic/ | the controller and its d_cosim wrapper |
| model/ | the real-number model of the channel, its testbench and its typical parameters |
| flow/ | the controller's OpenROAD flow settings, constraints and script |
| yarix/ | measurements in Python, and each bench's post-processing |
| tests/ | tests of the measurements, the model bench, the flow's report reading and the logic bench's result lines, and in tests/cases/ their inputs and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves and their script, the design review, the design failures and the core's layout plot with its script |
