# Yarix dual-port pixel read-out channel

Yarix reads two 4T pixels of a line-scan imager at once on SKY130 and delivers the difference
of their two port outputs. Each pixel has its own single-ended port: a cascoded column load and
a switched-capacitor CDS amplifier of gain 2 around a folded-cascode OTA. Ripple and noise on
the pixel supply (VPIXEL) and on the shared bias reach both ports alike and cancel in the
difference, as far as the port gains match. At start-up the controller steps VPIXEL by 0.4 V,
compares the two output steps on a StrongARM comparator and sets a 6-bit capacitor bank and a
half-step element in port A until its gain matches port B. The comparison is made twice a decision, with the
comparator's inputs straight and swapped, so the comparator's own offset cancels.

Every analog block uses 5 V devices on VDDA. The controller (logic/ctrl.sv) is synthesisable
SystemVerilog on VDDL, and 15 level shifters carry its gates to VDDA. The two CDS amplifiers
are drawn as one core (cds_core), a strip 40 um wide with a common-centroid array of 176 MIM
units, two short bridge units and two half-step units, and the StrongARM comparator (cmp_sa), the column load
(col_load) and the level shifter (ls_up) are drawn at the 40 um slice pitch. The other blocks
are schematic netlists with junction areas and estimated wire loads.

## Block diagram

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

## Pins

The analog pins are those of the subcircuit `channel` in cells/channel.spice. The controller's
own pins (clock, reset and its status outputs) are those of the module `ctrl`.

| pin | direction | level | function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply of every block |
| vddl | supply | 1.62 to 1.98 V | logic supply of the controller, the level shifters' inputs and the comparator's output |
| vss | supply | 0 V | ground |
| vpix_hi | input | VDDA - 0.7 V | pixel supply during reads and the high calibration level |
| vpix_lo | input | VDDA - 1.1 V | low calibration level, 0.4 V below vpix_hi |
| iref | input | 2 uA into the pin | bias reference, mirrored to every current in the channel |
| vref | input | 0.8 V, source of 100 Ohm or less | dark output level and comparator reset level |
| pda, pdb | analog | 1.1 V pinning level | photodiode nodes of pixels A and B, where the pinned photodiode (a bench model) connects |
| outa, outb | output | 0.8 V (dark) to 2.2 V (full scale) | port outputs, for a next stage of 1 pF each |
| rst, tx, sel, az, crst, vpsel, swap, cmpclk | input | VDDL CMOS | pixel, CDS and comparator gates from the controller |
| trima5 to trima0 | input | VDDL CMOS | port A's trim code, most significant bit first; port B is fixed at code 32 |
| trimah | input | VDDL CMOS | port A's half-step element; port B's is off |
| cmp | output | VDDL CMOS | comparator decision, valid while CMPCLK is high |
| clk | input (ctrl) | VDDL CMOS, 10 MHz | controller clock |
| rst_n | input (ctrl) | VDDL CMOS, active low | controller reset; the start-up trim runs after its release |
| sample | output (ctrl) | VDDL CMOS | one-clock strobes at the two sample instants of each read |
| cal | output (ctrl) | VDDL CMOS | high until the start-up trim has finished |
| clip | output (ctrl) | VDDL CMOS | high when either search register ended at code 0 or 63 |

## Operating conditions

| quantity | minimum | typical | maximum |
|---|---|---|---|
| VDDA (V) | 3.0 | 3.3 | 3.6 |
| VDDL (V) | 1.62 | 1.8 | 1.98 |
| temperature (C) | -20 | 27 | 85 |
| controller clock (MHz) | | 10 | 10 |
| FD swing for full scale (V) | | 0.8 | |
| load on each output | | 1 pF | |

The sign-off corners are tt (VDDA 3.3 V, VDDL 1.8 V, 27 C), slow (ss, 3.0 V, 1.62 V, -20 C,
resistors and capacitors high) and fast (ff, 3.6 V, 1.98 V, 85 C, resistors and capacitors low).

## Timing

Times are in clocks of 100 ns from the start of each cycle. Every gate is registered in the
controller, so it changes on a clock edge.

### Read

A read takes 50 clocks (5 us), and reads follow one another without a gap.

| event | clock |
|---|---|
| RST and AZ rise, reset of FD and of the CDS amplifiers | 0 |
| RST falls | 5 |
| AZ falls, the reset level is held on Cs | 20 |
| SAMPLE strobe, dark level of the outputs | 22 |
| TX high | 23 to 26 |
| SAMPLE strobe, signal level of the outputs | 47 |

The signal of a read is the output step between the two SAMPLE strobes. The output settles
2 us after TX falls, so a next stage can sample it at clock 47 or later.

### Calibration

After rst_n is released the controller waits 50 clocks and then runs 20 calibration cycles of
36 clocks each (77 us in all) before its first read. RST stays high throughout, so FD follows
VPIXEL.

| event | clock |
|---|---|
| AZ and CRST rise; SWAP and TRIMA take the cycle's values on the same edge | 0 |
| AZ falls with VPIXEL at vpix_hi | 10 |
| CRST falls, the comparator's coupling capacitors are released | 11 |
| VPSEL rises, VPIXEL steps down to vpix_lo | 13 |
| CMPCLK high, the comparator fires | 33 to 34 |
| decision captured | 34 |
| VPSEL falls | 35 |

The cycles are two measurement reads at mid code (with and without the step), sixteen
comparisons (five decisions of one straight and one swapped comparison each, then three of
each on the last bit, decided by majority), and two measurement reads at the final code.
The controller loads the two registers' sum plus one in half steps. Bits 6 to 1 of that sum
are the final code on TRIMA and bit 0 drives TRIMAH, except when both registers end at 0, where
TRIMAH stays low so that the bank keeps its full reach. TRIMAH is low during the search.

The search covers a port mismatch of up to 31 codes less the comparator's effective offset in
codes on either side. One code is about 0.087% of gain, or 0.56 mV at the comparator, so with
no offset the span is about 2.7% either way. An offset of 7.5 mV (three times the comparator's
2.5 mV rms target, about 13 codes) leaves about 1.5%, and one of 15 mV (about 27 codes) leaves
about 0.35%. Beyond the span a register ends at 0 or 63, CLIP is asserted, and the
code that is loaded gives the bank's full reach without cancelling the offset.

## Performance

The rows trim_mismatch and model_agreement and the table of channel runs below come from
`.ci/run` on commit 8df45c4 in a fresh clone, on the 40 um core strip that ships, with the
comparator, the column load and the level shifter drawn and extracted. That run ended SIGNOFF
PASS for the comparator, core, load and shifter configurations and SIGNOFF OPEN for
signoff/yarix.toml, with model_agreement unmet at every corner. The other rows, and the model
and logic tables, come from `.ci/run` on commit 3c9d59a, on the first release's core with the
core and the comparator drawn. The source column says what was simulated. The pixels, bias,
VPIXEL select and comparator input are schematics, which is why the sign-off labels the
channel's rows "on the schematic".

| row | limit | tt | slow | fast | source and bench |
|---|---|---|---|---|---|
| linear_range, FD swing covered (V) | at least 0.8 | 0.882 | 0.851 | 0.910 | extracted core, linearity |
| inl, worse port (% FS) | at most 2 | 0.059 | 0.084 | 0.036 | extracted core, linearity |
| read_noise, differential at FD (uV rms) | at most 700 | 296 | 259 | 348 | extracted core, noise (estimate from .noise, doc/noise_estimate.md) |
| read_noise_stretch (uV rms) | at most 450 (stretch) | 296 | 259 | 348 | as read_noise |
| settling to 0.1%, slower port (us) | at most 2 | 1.08 | 1.02 | 1.18 | extracted core, settling |
| core_settling, core alone (us) | at most 2 | 0.69 | 0.75 | 0.65 | extracted core, core (signoff/core.toml) |
| comparator_offset, worst of 20 samples (mV) | at most 7.5 | 4.02 | 3.86 | 5.07 | extracted comparator, comparator (signoff/comparator.toml) |
| stability, phase margin (deg) | at least 60 | 86.2 | 88.4 | 85.0 | schematic OTA and network with the extracted wiring as loads, stability |
| trim_mismatch, worst of 5 mismatch samples (%) | at most 0.5 | 0.100 | 0.075 | 0.116 | extracted strip, comparator, load and shifter, whole channel with the controller, channel |
| read_typical, read_corners, track_err_pct (% FS) | at most 3 | 0.83 | 0.99 | 0.69 | extracted core and comparator, channel |
| power of the pair (uW) | at most 400 at tt | 236 | | | extracted core and comparator, channel |
| dynamic_range (dB) | at least 60 | 68.9 | 70.0 | 67.4 | model, from the model bench's block runs at each corner |
| model_agreement, worst of four comparisons (%) | at most 1 | 5.38, unmet | 4.74, unmet | 6.16, unmet | model against transistor reads on the extracted strip and comparator, model |
| ripple_rejection at 1 kHz (dB) | at least 60 (stretch) | 104.0 | 105.4 | 102.2 | model at the worst measured hold difference, model |
| logic_bench failures, cases | 0, at least 8 | 0 of 29 | | | RTL in Icarus around the model at its own tt block runs, logic |
| logic_reset, unknown output and state bits | 0 | 0 | | | RTL in Icarus, logic |
| flow_routed, violations | 0 | 0 | | | stock OpenROAD flow on sky130hd, flow |
| flow_slack_slow, flow_slack_fast (ns) | at least 0 | | 0.150 | 0.274 | OpenSTA on the routed controller, one corner's Liberty at a time, 5% derate, flow |

On the strip the channel bench's 18 runs (three nominal, and five fixed-seed mismatch samples at
each corner) end 0.028% to 0.116% from a match, 13 of them over 0.05%. Every run starts with
port A's gain low and ends with it high, past the match, for the causes under Known limits. The
table gives the mismatch before and after trim with its sign (mismatch_before_signed_pct,
mismatch_after_signed_pct) from the CI run on commit 8df45c4.

| run | before (%) | after (%) | code and half step | run | before (%) | after (%) | code and half step |
|---|---|---|---|---|---|---|---|
| tt | -0.070 | +0.090 | 34 | slow sample 3 | -0.035 | +0.038 | 33 and half |
| tt sample 1 | -0.021 | +0.051 | 33 and half | slow sample 4 | -0.077 | +0.075 | 34 |
| tt sample 2 | -0.087 | +0.100 | 34 and half | slow sample 5 | -0.163 | +0.035 | 35 |
| tt sample 3 | -0.044 | +0.028 | 33 and half | fast | -0.079 | +0.090 | 34 |
| tt sample 4 | -0.083 | +0.077 | 34 | fast sample 1 | -0.026 | +0.044 | 33 and half |
| tt sample 5 | -0.173 | +0.059 | 35 and half | fast sample 2 | -0.096 | +0.098 | 34 and half |
| slow | -0.063 | +0.090 | 34 | fast sample 3 | -0.053 | +0.116 | 34 |
| slow sample 1 | -0.017 | +0.029 | 33 | fast sample 4 | -0.089 | +0.106 | 34 and half |
| slow sample 2 | -0.078 | +0.074 | 34 | fast sample 5 | -0.184 | +0.055 | 35 and half |

The worst slack at both corners is a hold (removal) figure. The setup slack at the 20 ns
period is 13.06 ns at the slow Liberty and 15.01 ns at the fast one.

### Model parameters

The model bench (`model`) simulates the pixel with its column load, the extracted core at codes
0, 32 and 63 and at code 32 with port A's half step, a full-scale column step, a dark and a
half-scale read for the transfer's excess and the column's fall, .noise of the pair in hold,
VPIXEL's transfer with RST high and in hold, and the comparator's input network at each corner,
and writes these parameters for the model. The two ports come out alike, so one column is given
where they agree. The figures are from the CI run on commit 3c9d59a, on the first release's
core.

| parameter | tt | slow | fast |
|---|---|---|---|
| FD-to-output gain at code 32 | 1.7439 | 1.7412 | 1.7424 |
| trim step (% a code) | 0.0866 | 0.0873 | 0.0858 |
| half step (% of gain) | 0.0522 | 0.0491 | 0.0525 |
| FD capacitance, chord at half scale (fF) | 7.70 | 7.94 | 7.50 |
| bow of FD over its swing (1/V) | -0.036 | -0.043 | -0.030 |
| settling time constant (ns) | 80.4 | 83.9 | 78.6 |
| slew rate (V/us) | 6.28 | 5.49 | 7.09 |
| column fall after TX, FD-referred (V/us) | 2.04 | 2.22 | 1.96 |
| FD tail after TX in a dark read (mV), and its time constant (ns) | 34.8, 111 | 25.7, 100 | 45.7, 123 |
| autozero release noise at FD (uV rms) | 127 | 108 | 153 |
| VPIXEL transfer to FD, RST high | 1.004 | 1.010 | 1.001 |
| VPIXEL transfer to FD, RST low in hold | 0.238 | 0.222 | 0.256 |
| comparator coupling | 0.893 | 0.906 | 0.879 |
| comparator noise (uV rms) | 388 | 355 | 418 |
| Lorentzians in the noise fit | 6 | 6 | 5 |
| worst fit error, 10 Hz to 100 MHz (dB) | 0.73 | 0.94 | 0.80 |
| read noise at FD, model over 1024 reads (uV rms) | 288 | 254 | 343 |
| read noise at FD, .noise estimate of the same circuit (uV rms) | 295 | 257 | 346 |
| full-scale difference at the search's code, model and transistors (mV) | 1406.6, 1400.3 | 1354.6, 1347.7 | 1448.4, 1442.3 |
| full-scale difference at codes 0 and 63, transistors (mV) | 1359.4, 1438.5 | 1308.6, 1385.4 | 1402.0, 1482.7 |
| difference 240 ns (250 ns at slow) after TX falls, model and transistors (mV) | 1363.3, 1360.2 | 1322.7, 1324.3 | 1393.7, 1372.6 |
| hold transfer difference between the ports, worst of six mismatch runs (%) | 0.158 | 0.153 | 0.170 |

The model's read noise is each read's signal sample against its own autozero level, so the
release noise is in it, as it is in the read_noise row. The early difference is compared as the
share of the full-scale difference reached by then, which at fast is 96.2% in the model and
95.2% in the transistors.

### Logic bench

The logic bench (benches/logic_tb.sv) runs logic/ctrl.sv around the model, with parameters
from its own block runs at tt on the drawn core and comparator, noise off unless stated. Every
expectation is computed from the parameters the bench loads. At every clock after reset it
checks each gate against the timing tables above. In a case without noise both registers must
end at the codes that the parameters give, and inside the span the loaded value (code plus the
half step) must lie within the larger of the half step and the step less the half step of the
match, which is 0.60 code with the tt parameters (trim step 0.0866%, half step 0.0522%). The
noise cases add 1.73 codes, the 0.15% noise line of the trim budget. Beyond the span CLIP must
be asserted and the code must be the clamped mean of the two registers.

| case | mismatch before trim | match code | comparator offset (codes) | loaded code | mismatch after trim | CLIP |
|---|---|---|---|---|---|---|
| typical | -0.001% | 32.00 | 0 | 32 and the half step | +0.051% | 0 |
| port A gain +2% | +2.000% | 9.36 | 0 | 9 and the half step | +0.021% | 0 |
| port A gain -2% | -2.000% | 55.54 | 0 | 55 and the half step | +0.004% | 0 |
| comparator offset +15 mV, gain +2% | +2.000% | 9.36 | +27.1 | 18 and the half step | +0.816% | 1, beyond the span |
| comparator offset +15 mV, gain -2% | -2.000% | 55.54 | +28.2 | 45 and the half step | -0.845% | 1, beyond the span |
| comparator offset -15 mV, gain +2% | +2.000% | 9.36 | -27.1 | 18 and the half step | +0.816% | 1, beyond the span |
| comparator offset -15 mV, gain -2% | -2.000% | 55.54 | -28.2 | 45 and the half step | -0.845% | 1, beyond the span |
| comparator offset +15 mV | -0.001% | 32.00 | +27.7 | 32 | -0.001% | 0 |
| comparator offset -15 mV | -0.001% | 32.00 | -27.7 | 32 | -0.001% | 0 |
| comparator offset +7.5 mV, gain -1.5% | -1.500% | 49.56 | +14.1 | 49 and the half step | +0.002% | 1, beyond the span |
| comparator offset -7.5 mV, gain +1.5% | +1.500% | 14.93 | -13.6 | 15 | +0.005% | 0 |
| port A gain +1% | +1.000% | 20.56 | 0 | 20 and the half step | +0.003% | 0 |
| gain +1%, port offsets +5 and -5 mV | +1.000% | 20.56 | 0 | 20 and the half step | +0.003% | 0 |
| gain +1%, port offsets -5 and +5 mV | +1.000% | 20.56 | 0 | 20 and the half step | +0.003% | 0 |
| matches 27.14, 32.49 and 37.14, no offset | +0.422%, -0.043%, -0.444% | | 0 | 27, 32 and 37, each with the half step | +0.039%, +0.009%, +0.039% | 0 |
| the same matches, offset +1.37 codes | | | +1.37 | 27, 32 and the half step, 37 | -0.013%, +0.009%, -0.013% | 0 |
| the same matches, offset -1.37 codes | | | -1.37 | as +1.37 | as +1.37 | 0 |
| the same matches, offset +2.71 codes | | | +2.71 | as +1.37 | as +1.37 | 0 |
| the same matches, offset -2.71 codes | | | -2.71 | as +1.37 | as +1.37 | 0 |
| last-bit votes forced 101 and 010 | +0.300% | 28.54 | 0 | 29 | +0.039% | 0 |
| last-bit votes forced 011 and 100 | +0.300% | 28.54 | 0 | 29 | +0.039% | 0 |
| last-bit votes forced 110 and 001 | +0.300% | 28.54 | 0 | 29 | +0.039% | 0 |
| noise on, gain +1% | +1.000% | 20.56 | 0 | 21 and the half step | +0.090% | 0 |
| noise on, gain -1% | -1.000% | 43.65 | 0 | 44 | +0.029% | 0 |
| beyond the span, port A high | | | 0 | 0 | +0.718% | 1 |
| beyond the span, port A low | -3.349% | 71.99 | 0 | 63 and the half step | -0.703% | 1 |
| four known charge pairs read after a start-up | | | | | each step within 0.01% of full scale of gain times the FD swing | |
| reset in the middle of the search | -0.001% | 32.00 | 0 | 32 and the half step | +0.051% | 0 |
| sequence order over a start-up and six reads | | | | | 0 timing faults | |

With 15 mV (about 27 codes) the span left is smaller than a 2% mismatch, so those four cases
must raise CLIP, and they do. The case of 7.5 mV with -1.5% needs about 31.6 codes of room above
mid code and the bank has 31, so it lies just beyond the span as well. With the offset alone,
both registers end about 27 codes either side of the match and their mean lands on it. The
forced votes single out a first, middle or last vote, an OR and an AND of the three, so a
controller that drops the majority misses at least one of those cases. The reset test holds
rst_n low with CMP unknown and found no unknown or floating output or state bit in 198 checks
during reset and 9,212 after it, and the controller finished its calibration and sampled six
reads after the release.

### Crossings

Every bench was run once, outside CI, at the crossings that the specification's ranges allow
(`make crossings`, signoff/crossings/crossings.toml), on the shielded core. Slow and cold is
the slow corner itself. The channel runs are nominal, without mismatch samples.

| figure (limit) | slow | ff, 3.0 V, 85 C | ss, 3.0 V, -20 C, passives low | ff, 3.6 V, 85 C, passives high |
|---|---|---|---|---|
| linearity.fd_span_v (at least 0.8) | 0.851 | 0.857 | 0.851 | 0.910 |
| linearity.inl_pct (at most 2) | 0.084 | 0.063 | 0.084 | 0.036 |
| settling.t_settle_us (at most 2) | 1.02 | 1.15 | 0.89 | 1.37 |
| noise.vn_in_diff_uv (at most 700) | 261 | 344 | 292 | 302 |
| stability.pm_deg (at least 60) | 88.4 | 85.2 | 86.2 | 87.0 |
| channel.track_err_pct (at most 3) | 1.02 | 0.90 | 1.02 | 0.72 |
| channel.mismatch_after_pct (at most 0.5) | 0.094 | 0.094 | 0.094 | 0.094 |
| channel.p_pair_uw | 219 | 207 | 219 | 258 |

The model bench and the flow were not run at the crossings.

The drawn comparator's offset bench ran once, outside CI, with its 20 fixed-seed samples at the
same three crossings on the extracted cell (`make crossings-comparator`,
signoff/crossings/comparator.toml). Every sample meets the 7.5 mV limit.

| crossing | worst offset (mV) | sigma over 20 samples (mV) |
|---|---|---|
| ff, 3.0 V, 85 C | 4.84 | 2.03 |
| ss, 3.0 V, -20 C, passives low | 3.67 | 1.74 |
| ff, 3.6 V, 85 C, passives high | 5.39 | 2.12 |

### Trim over the bank

`make trim-range` runs the whole channel at tt with a port difference made in the testbench, a
resistor from one column line to a source at that line's reset level (doc/design_review.rst).
The runs are on the extracted core with the half step and the comparator's schematic, before
the comparator was drawn. The +6% case was run after the half step was held off at code 0.

| case | mismatch before trim | mismatch after trim | code and half step | CLIP |
|---|---|---|---|---|
| port A about 2% larger | +2.04% | -0.024% | 8 and half | 0 |
| port A about 2% smaller | -2.00% | -0.017% | 55 and half | 0 |
| port A about 6% larger, beyond the span | +6.47% | +3.53% | 0 | 1 |

### Long model records

These run outside CI on the model with the parameters in model/parameters_tt.txt, which
`make model-parameters` writes from the tt block runs. `make model-codes` and `make
model-spectrum` were run on commit b1771c4, on the first release's model and parameters, and
have not been run again since the model gained the half step, the FD bow, the transfer's
excess and the column's fall. `make model-ripple` was run again on commit 7a52c66.

| target | result at tt |
|---|---|
| `make model-codes` | for each of the 64 match codes the search ran with noise on. 36 ended exactly on the match, 26 one code off and 3 two codes off, and the worst mismatch left was 0.18%. CLIP rose for the matches at codes 1 and 63. For the match at code 0 the search ended at code 2, so neither register ended at the bank's end and CLIP stayed low. |
| `make model-spectrum` | 32768 dark reads gave 292.4 uV rms against 293.9 uV from the fitted Lorentzians. Every band above 1 kHz agrees within 0.7 dB, and the band from about 100 to 800 Hz is 1.2 dB low. |
| `make model-ripple` | with equal hold transfers, rejection after trim from 166.7 dB at 100 Hz and 146.8 dB at 1 kHz to 74.9 dB at 99 kHz, falling about 6 dB an octave (the ripple curve below) |

## Curves

The curves are drawn by doc/plot_datasheet.py (`make datasheet-curves`) from the records of the
runs named under each one.

![Port output against FD swing](curve_knee.png)

Port A's output step against the FD swing, with both ports swept together to twice the
full-scale charge, on the extracted core (`make knee`, benches/knee.sp). The dotted lines mark
where the output leaves a band of 2% of full scale about the line fitted up to 0.8 V. This is
the channel's real linear range, whereas the linearity bench stops at 1.1 times full-scale
charge and reports the end of its sweep.

| corner | linear to (V at FD) | margin over 0.8 V |
|---|---|---|
| tt | 1.30 | 0.50 |
| slow | 1.14 | 0.34 |
| fast | 1.45 | 0.65 |

The sweep was run with `make knee` on commit 7a52c66, with the half step and the drawn
comparator, and gave the figures of the first release's sweep to within 1 mV.

![INL](curve_inl.png)

Deviation of each port's output from its least-squares line over the linearity bench's sweep,
on the extracted core.

![Settling](curve_settling.png)

Port A's error after a full-scale transfer, from the settling bench, on the extracted core.

![Noise](curve_noise.png)

One port's hold noise referred to FD, from ngspice .noise of the pair in hold on the extracted
core (half of the differential density), with the Lorentzians that the model bench fits to it.
The model's noise is this sum of first-order filtered white processes, plus the sampled
autozero release of each port.

![Trim search](curve_trim.png)

The start-up search in the whole channel at tt, from the channel bench's nominal run in the CI
run on commit 3c9d59a, on the first release's extracted core and comparator, not on the strip.
Port A's trial code alternates between the straight and the swapped register. With identical
ports the match lies at about code 32, the drawn comparator's small offset sends the straight
register to 32 and the swapped one to 31, and the controller loads code 32 with the half step
off.

![Ripple](curve_ripple.png)

Rejection of VPIXEL ripple (10 mV peak) at the difference after trim and CDS, and at port A
alone, referred to FD, from the model with port A's gain 1% high before trim (`make
model-ripple` on commit 7a52c66, with model/parameters_tt.txt). Both ports take the same hold
transfer in this sweep, so the difference shows only the gain left after trim. With the hold
transfers 1% apart the model bench gives about 88 dB at 1 kHz. At 100 kHz the reads sample the
ripple at half their own rate, so 99 kHz stands in for it.

## Drawn blocks

![Drawn core strip, comparator, column load and level shifter, at one scale](drawn_layout.png)

The core (layout/cds_core.tcl) is a strip 40.0 um wide and 610.0 um tall (24,399 um2), with
the capacitor array at the bottom of the figure's strip and the two amplifiers stacked at its
top, port A's upside down above port B's so that both face the channel between them. The array
is a 62 x 5 table of the kit's cap_mim_m3_1 units, 5 um x 5 um, on a 6.9 um row pitch: three
columns of the two amplifiers' units and the two half-step units (5 um x 2.65 um), inside a ring
of dummies. Each row holds one port, and the port rows run A B B A along the strip, so every
group of each port (Cs, Cf, the bridge, each bank bit, the half step) has its centroid at the
array's centre and both ports fill the three columns alike. Along the strip the two ports' rows
interleave rather than coincide. Each row's top plates share one metal4 track, shielded from
the row above by a vss line, that runs to its port's spine on metal5 over the dummy column at
the strip's edge: the bridge spine outside, the summing spine inside. The two spines of a port
run side by side and add about 36.6 fF between the summing node and the bridge, so the bridge
capacitor is a short unit (5 um x 2 um) and the two together make about one unit. The bottom
plates run down under their own column on metal2, with a vss line between the column lines, the
output lines and the two ports' bit lines. Below the array each bit's four switches stand in
one slot, and the amplifiers' folding sinks and top mirror are drawn ABBA with dummies at their
ends. The two summing nodes extract to 292.6 fF and 293.7 fF of wiring, and the core's
extracted wiring adds 5,476 fF in all (capacitance only). The core passes DRC in the kit's
KLayout deck and Magic's full rules and matches its schematic in LVS (CI run on commit 8df45c4).
core_settling on the extracted strip is 0.69, 0.72 and 0.66 us at tt, slow and fast, against
0.69, 0.75 and 0.65 us for the first release's core.

The column load (layout/col_load.tcl) is one port's cascoded sink, 20.0 um x 5.0 um, so two
copies side by side fill the slice. Each device is drawn as four 2 um fingers, which copy the
bias generator's 2 um device. Its sink current moves by at most 0.151%, 0.154% and 0.150% at tt,
slow and fast as the column falls from 2.5 V to 0.9 V (signoff/load.toml, limit 1%). The level
shifter (layout/ls_up.tcl) is 20.0 um x 7.3 um. Seven copies, two side by side in four rows with
every second row upside down, take 40 um x 29.2 um. Its delay into the two bank switch gates
that each output drives, with 87.5 fF of wire (350 um of metal3), is 1.91, 2.35 and 1.69 ns at
tt, slow and fast (signoff/shifter.toml, limit 10 ns). Both pass DRC, LVS and extraction in the
same CI run, and the channel's benches simulate them extracted.

The comparator (layout/cmp_sa.tcl) measures 40.0 um x 41.9 um (1,676 um2) at the slice pitch.
Its input pair is a common-centroid quad of 4 um x 4 um halves between four dummies, and the
latch, the precharge devices and the two output inverters mirror about the centre line. The
vss, vdda and vddl rails run the full width on metal1, so copies abut left to right, and inp,
inn and clk enter on metal3 at the bottom edge while cmp leaves at the top. The comparator has
its own sign-off (signoff/comparator.toml), which runs the offset bench on the extracted cell,
and the channel and model benches simulate it extracted too. Its extracted wiring adds 107 fF.
The offsets below are from the CI run on commit 3c9d59a.

| Corner | Worst offset | rms over 20 samples | Signed range |
|---|---|---|---|
| tt | 4.02 mV | 1.86 mV | -2.32 mV to +4.02 mV |
| slow | 3.86 mV | 1.75 mV | -3.46 mV to +3.86 mV |
| fast | 5.07 mV | 2.10 mV | -2.91 mV to +5.07 mV |

## Known limits

- The CDS core, the comparator, the column load and the level shifter are drawn. The pixels,
  bias, VPIXEL select and comparator input are schematic netlists with junction areas and
  estimated wire loads.
- model_agreement misses at every corner on the strip (5.38%, 4.74% and 6.16% at tt, slow and
  fast against 1%), so the model's dynamic range and ripple figures are not within 1% of the
  strip's transistors. The model's parameters are not reworked for the strip, whose floating
  dummy ring and shield nets move each port's gain and trim step. The row is pending
  (signoff/pending, doc/failures.md).
- ngspice has no periodic noise analysis, and its devices are silent in a transient. The read
  noise is an estimate from .noise, combined by the path each source takes between the
  autozero release and the signal sample (doc/noise_estimate.md). A seeded transient check at
  tt agrees with it within 5% in total, but splits it differently between the autozero switch
  and the OTA.
- On the strip the search ends past the match, 0.028% to 0.116% in the 18 runs of the CI run
  on commit 8df45c4, every one with port A's gain high. The design review of the core strip
  (findings F1, F3 and F6) gives two causes. CRST falls one clock after AZ, while the two ports
  still settle from the autozero release, each differently, so in the cycle without the step
  the comparator sees a drift of port B over port A that SWAP does not reverse, and the search
  takes it for a gain difference. The array's dummy ring and a metal2 shield net extract with no
  connection to vss, and through them each bit that port A switches also raises port B's gain
  (port A's bit 5 moves it by about 1.6%), so on the ratio that the search nulls a code weighs
  about 0.084% and the half step about 0.36 of a code. The residual is pending
  (signoff/pending, doc/failures.md).
- A comparator offset narrows the search's span, 31 codes less the effective offset on either
  side (about 0.35% either way at 15 mV), and a mismatch beyond it raises CLIP.
- The model takes its trim and half steps from port A's output alone. On the strip port A's
  code also moves port B's step, so the model's steps (0.131% a code and a half step of 0.86
  code at tt, in the design review of the core strip, finding F6) are larger than those of the
  ratio that the search nulls, and the logic bench judges the search on them.
- The drawn comparator's offset is 1.75 mV to 2.10 mV rms over 20 fixed-seed samples at the
  three corners, against a target of 2.5 mV, so the margin is thin.
- The kit's mismatch varies the devices' thresholds and not their overlap capacitances, so the
  ripple figure at the measured hold difference is optimistic. At a 1% difference the model
  gives about 87 dB at 1 kHz.
- The model has no output limit and holds only inside the linear range above.
- The model's comparator noise (about 0.4 mV rms) is the CRST release kT/C of both inputs plus
  a first-order estimate of the input pair's thermal noise over its integration time. The
  latch's regeneration noise and the pair's 1/f noise are left out.
- Over 32768 dark reads of the first release's model (`make model-spectrum`) the read noise
  agreed with the fitted Lorentzians within 0.7 dB above 1 kHz and fell 1.2 dB low between
  about 100 and 800 Hz. The dip follows Icarus's $dist_normal sequence, which the model uses
  for its draws.
- The long model records and the crossings of the channel's benches were made on the first
  release's core and model and have not been run again.
- The controller changes SWAP and TRIMA on the clock edge at which AZ and CRST rise.
- The flow times each corner on its one nominal parasitic extraction. The worst hold figure
  is the removal check of rst_n at the slow corner, with an input delay of at least 0.5 ns
  assumed.
