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

## Trim without comparator offset

The comparator sees each port output through an 8 Cu coupling capacitor that is reset to VREF
after autozero, so it compares only the two output steps and never the ports' own offsets. Two
successive-approximation registers run in step. One decides with the comparator inputs
straight and the other with them swapped, each at its own trial code. The straight register
settles where the step difference equals minus the comparator offset and the swapped one where
it equals plus the offset, so the mean of the two codes is the match with the offset removed.
Both registers floor their crossings, so the controller loads their sum plus one in half steps:
bits 6 to 1 of that sum drive the bank and bit 0 a half-step element on port A's bridge, which
leaves at most half a step (about 0.045%) in a noise-free search. The last decision of each
register is a majority of three comparisons, and CLIP is raised when either register ends at
code 0 or 63.

## Results

Every figure below is from `.ci/run` on commit 72d1c1b, in a fresh clone, which ended SIGNOFF
PASS for both sign-off configurations. The CDS core is drawn and extracted in every bench that
holds it. The other blocks are schematic netlists with junction areas and estimated wire loads,
which is why the sign-off labels these rows "on the schematic". The stability bench runs
ota_fc and cds_net as schematics, with the extracted wiring of the summing node and the output
as loads, because its probe must sit between the two cells.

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
| dynamic_range (dB) | at least 60 | 68.9 | 69.9 | 67.6 | model, model |
| model_agreement, full-scale difference (%) | at most 1 | 0.035 | 0.034 | 0.045 | model against extracted core, model |
| ripple_rejection at 1 kHz (dB) | at least 60 (stretch) | 112.4 | 111.9 | 115.6 | model, model |
| logic_bench failures of 20 cases, reset unknown outputs | 0, at least 8 cases, 0 | 0, 20, 0 | | | RTL in Icarus around the model, logic |
| flow_routed violations, slack slow and fast (ns) | 0, at least 0 | 0 | 0.162 | 0.282 | stock OpenROAD flow on sky130hd, flow |

The datasheet, doc/datasheet.md, gives the pins, operating conditions and timing, the model's
parameters at each corner, the logic bench's cases, the crossings, the curves (output against
FD past the knee, INL, settling, the noise spectrum with its Lorentzian fit, a trim search and
the ripple transfer) and the known limits.

The drawn core measures 280.0 um x 213.9 um (59,891 um2, cds_core.area_um2), and its
extracted wiring adds 4,464 fF (cds_core.wiring_fF, capacitance only). It passes DRC in the
kit's KLayout deck and Magic's full rules and matches its schematic in LVS.

Four planted faults are caught in that run: a column-load cascode gate tied to the column line
(linear_range), a Cf unit of port A drawn onto port B's summing node (LVS of the core), the
swapped register's decision left uninverted (logic_bench), and a 4-unit feedback array drawn
and netlisted together (model_agreement, because the port clips near full scale while the
model takes its gain from a quarter-scale block run).

That run of `.ci/run` took 736 s on 8 cores. The longest channel run in it took about 230 s
against the channel bench's 25-minute time-out. A model bench run took about 30 s a corner and
the flow about 90 s.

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

`make layout` draws the core into build/layout/cds_core.gds, and every bench that holds
cds_core simulates its extracted netlist. `make sim BENCH=linearity CORNER=slow` runs any one
bench at one corner, and `make signoff` runs the whole sign-off of both configurations,
signoff/yarix.toml for the channel and signoff/core.toml for the drawn core, as CI does in
`.ci/run`.

Longer runs stay outside CI, and their results are in the datasheet and in
doc/design_review.rst. `make trim-range` runs the whole channel at tt three times with a port
gain difference made in the testbench (about +2%, -2% and +6%), `make crossings` runs every
bench once at the crossings of process, supply, temperature and passives, and `make knee`
sweeps both ports past the knee at the three corners. Their configurations sit in signoff/trim/,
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
| layout/ | the Magic script that draws the core, with its array and OTA |
| logic/ | the controller and its d_cosim wrapper |
| model/ | the real-number model of the channel, its testbench and its typical parameters |
| flow/ | the controller's OpenROAD flow settings, constraints and script |
| yarix/ | measurements in Python, and each bench's post-processing |
| tests/ | tests of the measurements, the model bench, the flow's report reading and the logic bench's result lines, and in tests/cases/ their inputs and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its curves and their script, the design review, the design failures and the core's layout plot with its script |
