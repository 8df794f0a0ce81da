Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, by hand calculation from the kit's model cards. Each
finding below names the case that failed, how much it mattered, the fix that the
plan now carries, and the bench or run that shows the fix holding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5 V NMOS select device (k1 0.88) with its gate at VDDA passes no column
       level above about 1.27 V at slow, 1.58 V at tt and 1.89 V at fast, while
       the dark column sits at 1.75, 2.05 and 2.45 V. The first 0.3 to 0.5 V of
       FD swing is lost and the 0.4 V calibration step barely reaches the ports.
     - Blocks linear_range, inl, trim_mismatch and the read rows
     - SEL is a native nfet_05v0_nvt of W 4 um, L 1 um, which drops about 30 mV
       at 8 uA
     - Linearity bench at every corner (fd_span_v, inl_pct). The channel bench
       prints each port's calibration step (step_a_mid_mv, step_b_mid_mv).
   * - R2
     - A comparator that sees the absolute port outputs also sees each OTA's
       offset and autozero injection. The swap flips that difference with the
       signal, so the search nulls it as gain (about 0.6% sigma between ports).
     - Blocks trim_mismatch
     - Each comparator input couples through 8 Cu behind the swap and is reset to
       VREF by CRST, which falls one clock after AZ, so the comparator sees only
       the output steps
     - Channel bench at every corner with five fixed-seed mismatch samples
       (mismatch_after_pct). The logic bench's cases with port offsets of plus
       and minus 5 mV, in which both registers end where they do without them.
   * - R3
     - The two registers end at the match code minus and plus the comparator
       offset and clip at 0 and 63. A 2 um x 1 um input pair (about 10 mV sigma)
       with a 2% mismatch before trim leaves the mean 5 to 6 codes off.
     - Blocks trim_mismatch on a 1.5 to 2 sigma sample
     - Comparator input pair of 8 um x 4 um and latch devices of at least
       2 um x 1 um. The controller raises CLIP when a register ends at 0 or 63.
     - Channel bench (mismatch_after_pct, clip) and its fixed-seed mismatch run,
       the trim_range runs below, which move the match to codes 8.5 and 55.5
       and beyond the span, and the comparator's own row (comparator_offset).
       The logic bench's cases with comparator offsets of plus and minus 15 mV,
       alone and with a mismatch of plus and minus 2% in both orders of sign.
       With the tt parameters 15 mV is about 27 codes, so a 2% mismatch lies
       beyond the span and CLIP is asserted.
   * - R4
     - Each comparison also carries the ports' read noise, about one code at the
       comparator, which the trim budget had left out. Transient runs carry no
       device noise, so no transistor run shows it.
     - Degrades the trim margin
     - The last decision of each register is a majority of three comparisons, and
       the budget carries 0.15% for noise at 3 sigma
     - The majority vote in the controller (logic/ctrl.sv), the logic bench's
       cases that force the three votes on the last bit (D3 below), and its
       cases with the model's noise switched on, judged against half a step
       plus 1.72 codes, the budget's 0.15% noise line at the tt trim step.
   * - R5
     - The noise budget gave the OTA 70 uV and the autozero release 115 uV at FD.
       Recomputed at fast they are about 154 and 146 uV, hidden by a 200 uV SF line.
     - Degrades the margin on read_noise_stretch
     - Budget per port of 100 uV SF (gate area at least 1 um2), 50 uV column load,
       145 uV autozero release and 155 uV OTA in hold
     - Noise bench, which prints each contribution at every corner

Review of the first cut
-----------------------

The first cut of the whole channel was read as a design review. Its findings
and their repairs are below. Every run named here was made on the drawn and
extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Repair
     - Run that shows it
   * - C1
     - The stability bench rebuilt cds_amp's units, switches and wire loads in
       a copy of its own, which any later change to the amplifier would leave
       stale.
     - The capacitor and switch network is its own cell, cds_net, and cds_amp
       is ota_fc plus cds_net. The bench places its probe between the two cells
       and copies neither. Once the core was drawn, the bench gained the
       extracted wiring of the summing node and the output as loads.
     - ``signoff sim signoff/yarix.toml stability --corner tt``: 85.23 deg
       before the split and 85.23 deg after it, 85.80 deg with the schematic
       wire loads dropped, and 86.25 deg with the extracted wiring of the
       shielded core.
   * - C2
     - The fixed-seed mismatch runs start within 0.1% of a match, so the bank's
       span, the offset-free mean and CLIP had no transistor evidence.
     - A testbench makes a port gain difference outside the IP (below).
     - ``make trim-range`` (below).
   * - C3
     - Mirrored charge pairs read up to 17 mV apart, which set track_err_pct.
     - The cause was lag from the 5 V transfer gate, which ends each transfer
       in subthreshold (doc/failures.md). TX is now a native nfet_05v0_nvt,
       which departs from the plan's block table. The channel bench prints the
       lag after a full-scale read as lag_pct.
     - Channel bench, nominal, on the schematic core: lag_pct 1.41% before and
       0.10% after at tt, 1.46% and 0.11% at slow. track_err_pct went from 1.07%
       to 0.83% at tt. On the extracted core lag_pct is 0.09% to 0.19% at the
       crossings below.
   * - C4
     - The linearity sweep stops at 1.1 times full-scale charge, so fd_span_v
       is the sweep's end, not the circuit's linear range.
     - A knee sweep (benches/knee.sp) takes both ports to twice full-scale
       charge, and yarix/knee.py finds the FD swing where the output leaves a
       2% band about the line fitted up to 0.8 V. The datasheet plots it.
     - ``make knee``: linear to 1.30 V at tt, 1.14 V at slow and 1.45 V at
       fast, so the margin over 0.8 V is 0.34 V at the worst corner.
   * - C5
     - Each group of identical units carried the same comment above every unit.
     - cds_net and cmp_input carry one comment a group, and each unit is still
       its own instance.
     - Reading cells/cds_net.spice and cells/cmp_input.spice.
   * - C6
     - One channel run at slow took 11 to 12 minutes of one core on a loaded
       machine, against a 15-minute time-out.
     - The channel decks give back ngspice's normal timestep tolerance
       (xtrtol 7), which ngspice drops to 1 when the controller is in the deck.
       Trim codes and mismatch figures were identical, and track_err_pct moved
       by under 0.01 points. The channel bench's time-out is 25 minutes.
     - On one core of an idle machine, schematic core: 216 s before and 135 s
       after at tt, 230 s and 142 s at slow. The extracted core at slow took
       319 s before the repair.

Trim search far from mid code
-----------------------------

The kit's MIM mismatch leaves the two ports within about 0.1% of each other, so
the fixed-seed mismatch runs of the channel bench end the search within a code
or two of mid code 32. To show R2 and R3 across the bank's range, the testbench
in benches/trim_range.sp makes a port gain difference outside the IP. A resistor
runs from one column line to a source held at that line's level in reset
(1.91 V at tt), so it lowers that port's follower gain alone and carries no
current while the reference level is sampled. A resistor on colb makes port A
the larger, and the search must then lower port A's code.

You run all three cases with ``make trim-range``, which calls::

    signoff sim signoff/trim/trim.toml trim_range --corner a_plus_2,a_minus_2,a_plus_6 --samples 0 -j 2

These runs are at tt with the controller acting, the core extracted and the comparator
as its schematic, made with the half step in the bank (the +6% case after the half step was
held off at code 0). The figures come from the channel bench's post script.
mismatch_before_pct is measured at mid code, so it is the difference that the testbench made.

.. list-table::
   :header-rows: 1
   :widths: 14 20 18 18 18 10

   * - Run
     - Resistor
     - mismatch_before_signed_pct
     - mismatch_after_signed_pct
     - trim_code, trim_half
     - clip
   * - a_plus_2
     - 620 kOhm on colb
     - +2.04
     - -0.024
     - 8, 1
     - 0
   * - a_minus_2
     - 620 kOhm on cola
     - -2.00
     - -0.017
     - 55, 1
     - 0
   * - a_plus_6
     - 200 kOhm on colb
     - +6.47
     - +3.53
     - 0, 0
     - 1

Inside the span the search now leaves under 0.025%, against the specification's 0.5%. Beyond
the span both registers end at code 0, the bank gives its full reach, and CLIP is asserted.
The first release's runs left 0.007% and 0.047% inside the span and 3.51% beyond it. Note that
track_err_pct in these runs carries the resistor's own nonlinearity over the read swing, so it
is not a figure of the channel.

On the first drawn core the same runs left 0.13% at +2%, and port B's step, at its fixed code
32, moved by up to 0.17% with port A's code. Port A's bridge and bit lines reached both
summing nodes through up to 3.2 fF of wiring, so the bank was not monotonic at its major
transition (doc/failures.md). The summing nodes are shielded, and port B moves by under 0.01%
for any code of port A.

With identical ports the match lies at about code 31.99 on the extracted core, so both
registers end at 31 when the comparator's offset is near zero. The first release loaded 31
and left 0.094%. The controller now loads 31 and the half step, and the carry from code 31 to
32 is the largest step of the bank (0.095% on the extracted core against a mean of 0.087%),
so the half step is sized to half of it (doc/failures.md). With the drawn comparator's own
small offset the nominal runs in CI end at code 32 and leave under 0.0001%.

Crossings of the specification's ranges
---------------------------------------

Every bench was run once at the crossings that the specification's ranges
allow. Slow and cold is the project's own slow corner (ss, VDDA 3.0 V, VDDL
1.62 V, -20 C, resistors and capacitors high). The other three are set in
signoff/crossings/crossings.toml:

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 10 34

   * - Corner
     - Process
     - VDDA, VDDL (V)
     - Temperature (C)
     - Passives
     - Crosses
   * - ff_hot_low_supply
     - ff
     - 3.0, 1.62
     - 85
     - low
     - fast and hot at the low supply
   * - ss_cold_rc_low
     - ss
     - 3.0, 1.62
     - -20
     - low
     - slow transistors against fast passives
   * - ff_hot_rc_high
     - ff
     - 3.6, 1.98
     - 85
     - high
     - fast transistors against slow passives

You run them with ``make crossings``, which calls::

    signoff sim signoff/crossings/crossings.toml linearity settling noise stability channel --corner slow,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high --samples 0 -j 2

The core is extracted in every bench but stability, which runs ota_fc and
cds_net as schematics with the extracted wiring as loads. The channel runs are
nominal, without mismatch samples, and the search ends at code 31 with CLIP low
at every crossing. The figures are from the shielded core of the first release, before the
half step and the drawn comparator, and these benches were not run again at the crossings.
The drawn comparator's offset bench ran at the same three crossings with its 20 samples
(``make crossings-comparator``): its worst sample is 4.84 mV, 3.67 mV and 5.39 mV, in the
order of the corners above, against 7.5 mV. Every figure meets its row. The same runs made earlier on
the schematic core, before it was drawn, also met every row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - slow
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - linearity.fd_span_v (at least 0.8)
     - 0.851
     - 0.857
     - 0.851
     - 0.910
   * - linearity.inl_pct (at most 2)
     - 0.084
     - 0.063
     - 0.084
     - 0.036
   * - settling.t_settle_us (at most 2)
     - 1.02
     - 1.15
     - 0.89
     - 1.37
   * - noise.vn_in_diff_uv (at most 700, 450 stretch)
     - 261
     - 344
     - 292
     - 302
   * - stability.pm_deg (at least 60)
     - 88.4
     - 85.2
     - 86.2
     - 87.0
   * - channel.track_err_pct (at most 3)
     - 1.02
     - 0.90
     - 1.02
     - 0.72
   * - channel.mismatch_after_pct (at most 0.5)
     - 0.094
     - 0.094
     - 0.094
     - 0.094
   * - channel.p_pair_uw (400 at tt only)
     - 219
     - 207
     - 219
     - 258
   * - channel.lag_pct (no limit)
     - 0.11
     - 0.19
     - 0.11
     - 0.09

Review of the release
---------------------

The first release was reviewed as a whole, and its findings D1 to D11 are
below, with E4 from the review of the plan for the channel at column pitch.
Each repair names the test or run that covers it. The mutation counts come
from the logic bench run by hand in Icarus on a scratch copy of
logic/ctrl.sv, with model/parameters_tt.txt as written by ``make
model-parameters`` on the drawn core and comparator, against the 29 cases of
the bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Id
     - Failing case
     - Repair
     - Test or run that covers it
   * - D1
     - Both search registers floor their crossings, so the rounded mean loaded
       into the bank is half a step low on average and up to one step off. The
       nominal channel runs ended at code 31 with 0.094% left.
     - The controller loads the two registers' sum plus one in half steps.
       Bits 6 to 1 drive the bank and bit 0 a half-step element on port A's
       bridge (cds_net's XChalf, W 5 um, L 2.65 um, with its own level shifter
       and the pin trimah), which is off during the search and when both
       registers end at 0. Port B's half step is tied off.
     - Channel bench in CI (mismatch_after_signed_pct, trim_code, trim_half):
       in ``.ci/run`` on commit 3c9d59a all 18 runs end within 0.042% of a
       match (0.113% at most before), against 0.094% in the first release.
       Three samples that start within half a step end up to 0.031% from the
       match on its other side. Before the comparator was drawn, the nominal
       run at tt ended at code 31 with the half step, -0.047% from -0.0001%
       (``signoff sim signoff/yarix.toml channel --corner tt --samples 0``).
       ``make trim-range``:
       +2.04% to -0.024% (code 8 and the half step), -2.00% to -0.017%
       (code 55 and the half step), and +6.47% beyond the span to 3.53% at
       code 0 with the half step off and CLIP high. The logic bench's five
       fractional_offset cases (matches 4.85 codes below, 0.5 above and 5.15
       above mid code, comparator offsets of 0, 1.37 and 2.71 codes either
       way), judged at half a step widened by the half step's error.
   * - E4
     - A half-step element kept on during the search, or used in it and
       rounded away, still leaves up to 0.99 step.
     - The element is searched without and only loaded, as in D1.
     - As D1.
   * - D2
     - The logic bench never checked the read timing or a read.
     - Every gate of the start-up wait, of each calibration cycle and of each
       read is checked at every clock against the datasheet's timing tables,
       and read_known_pairs reads four known charge pairs through the model and
       judges each port's step against gain times the FD swing.
     - SAMPLE at clock 30 instead of 47: 29 of 29 cases missed. TX high for
       one clock: 29 of 29. RST falling at clock 21, after AZ: 29 of 29.
   * - D3
     - Dropping the majority of three passed all cases, and two port-offset
       cases were judged against the controller's own registers.
     - Both registers are judged against their computed codes in every
       noise-free case, the port-offset cases included. Three cases force
       the comparator's answers on the last bit (straight and swapped votes
       101 and 010, 011 and 100, 110 and 001), which single out a first,
       middle or last vote, an OR and an AND.
     - First vote only: 1 case missed (forced_votes_011_100). Any one vote:
       3. All three votes: 3. The swapped decision left uninverted, the
       logic fault of signoff/yarix.toml: 27.
   * - D4
     - The reset test passed a controller whose tick is never reset.
     - The reset test also checks the controller's state (phase, tick,
       comparison, registers, votes, CLIP) for unknown bits, counts them into
       reset_unknown_outputs, and the logic bench refuses a run in which
       calibration does not end or no read is sampled.
     - With tick's reset removed: 6 state bits unknown, calibration never
       ended and no read was sampled, so the logic bench prints no figures.
   * - D6
     - The logic bench ran on committed parameters that only a hand-run
       target writes.
     - The logic bench takes its parameters from its own block runs at tt,
       through the sign-off header and netlist, with the drawn blocks
       extracted, and prints how far model/parameters_tt.txt lies from them.
     - Logic bench in CI (its log names the block runs).
   * - D8
     - The comparator's offset figure named no run.
     - The drawn comparator has its own configuration, signoff/comparator.toml,
       with an offset search at the calibration common mode.
     - ``signoff run signoff/comparator.toml`` in ``.ci/run``: worst of 20
       samples 4.02 mV at tt, 3.86 mV at slow and 5.07 mV at fast, 1.86, 1.75
       and 2.10 mV rms, against 7.5 mV. At the crossings (``make
       crossings-comparator``) the worst sample is 5.39 mV.
   * - D5
     - model_agreement compared the full-scale difference at the search's code
       alone, with the FD capacitance taken from the same pixel run, so a trim
       step ten times too large or a time constant three times too long still
       agreed.
     - The model bench reads the pair on transistors at codes 0 and 63 as
       well as at the search's code and half step, and samples each read about
       three time constants after TX falls. The FD capacitance is taken at half
       scale, with the bow of FD over the swing as a parameter of its own, so
       the full-scale point tests the pixel. fs_error_pct is the worst of the
       four comparisons.
     - Model bench in CI (fs_error_code0_pct, fs_error_search_pct,
       fs_error_code63_pct, fs_error_early_pct). Each run also repeats the
       comparison with the two slips, which give 25.0 to 25.4% and 14.6 to
       16.3% at the three corners. The clean model gives 0.55% at tt and 0.62%
       at slow, and 1.06% at fast from the early sample, which is unmet and
       pending after three recorded attempts (doc/failures.md). The full-scale
       comparisons agree within 0.51% at every corner.
   * - D7
     - The model's ripple rejection carried no port difference in the VPIXEL
       hold transfer, which the trim cannot correct.
     - The model bench measures the hold transfer of each port under six
       fixed-seed mismatch samples and runs the model at the worst measured
       difference, at three sigma of the six, and at a stated 1%.
     - Model bench in CI: ripple_rej_db (worst measured difference),
       ripple_rej_3sigma_db and ripple_rej_stated_db. The difference is 0.15 to
       0.17% at worst over the six samples (0.08 to 0.09% sigma), which gives
       102.2 to 105.4 dB, 98.3 to 100.3 dB at three sigma and 87.3 to 88.5 dB
       at 1%. The kit's mismatch leaves the overlap capacitances alone, so the
       README names the 1% figure as the design value.
   * - D9
     - The model ran on a parameter file without its Lorentzian, trim-step
       and hold-transfer lines.
     - The model requires every named parameter exactly once, and each
       Lorentzian pair up to the count it is given.
     - tests/test_model.py, which runs the model on
       tests/cases/model/parameters_cut.txt and on files with a line dropped
       or repeated.
   * - D11
     - The noise estimate referred the autozero release's kT/C to FD through
       the follower alone and counted the OTA twice.
     - Each sampled term goes through the noise gain that the circuit gives
       it, measured on the extracted core, and the OTA is counted once, as its
       hold-phase value at the sample against its autozero-phase value at the
       release (doc/noise_estimate.md).
     - Noise bench in CI at every corner, which prints every term: 296, 259
       and 348 uV at tt, slow and fast, against 294, 261 and 339 uV before.
       The seeded transient check (``make noise-check``, tt, three seeds of 70
       reads) agrees with the estimate of the two sampled terms within 5% in
       total, 260.5 uV against 249.3 uV, but puts 30% less on the switch and
       32% more on the OTA, which is not resolved (doc/noise_estimate.md).
   * - D10
     - Layout of the first core: adjacent bus lines, AABB mirrors without
       dummies, 7.4% MIM density and a routing script.
     - The core is redrawn as a 40 um strip. The bottom-plate tracks run
       under their unit column on metal2 with no channel between columns,
       and a vss track separates the column lines, the output lines and the
       two ports' bit lines, under the array and in the bus below it. The
       OTA's folding sinks and top mirror are ABBA with dummies at their ends,
       and its input pair ABBAABBA. layout/cds_array.tcl reads as a placement
       table, a track table and a switch-slot table with straight wires.
     - signoff/core.toml in CI: DRC, LVS, extraction and core_settling on the
       extracted strip (0.69, 0.72 and 0.66 us). The active MIM plates cover
       4,447 um2 of the strip's 24,399 um2 (18.2%), 31.5% with the dummy
       ring.
   * - E5
     - The core did not fit 40 um x 550 um at the first release's pitches.
     - The core budget is 40 um x 750 um. The strip holds the array in three
       unit columns on a 6.9 um row pitch, with both amplifiers above it.
     - The drawn strip is 40.0 um x 610.0 um (signoff/core.toml in CI).
   * - E6
     - The README and datasheet gave the first release's trim bound and model
       agreement for the strip.
     - Misleads users
     - The strip's figures and the residual's causes
     - README, datasheet and doc/failures.md
   * - E1, E2, E3
     - Bias sent along the line as voltages, one VPIXEL switch pair at the
       line's end, and bias lines charging the whole line at start-up.
     - Open. They go with the slice, its local bias, its VPIXEL switches and
       its start-up bench.
     -
