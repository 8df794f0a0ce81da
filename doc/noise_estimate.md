# Read noise estimate

The channel's read noise is an estimate, because ngspice's devices are silent in a transient and
it has no periodic noise analysis. The noise bench runs `.noise` on the pixel pair and the
extracted core in the hold phase, and on each port in autozero, and combines the densities by the
way each source reaches the output between the autozero release and the signal sample. You get
the figure as noise.vn_in_diff_uv, input-referred at FD, port A minus port B.

## Terms

| term | how it reaches the output | how the bench takes it |
|---|---|---|
| source follower, column load, bias, other hold devices | stored on Cs at the release and seen again at the sample | hold density with the CDS transfer over the 2.7 us interval |
| OTA | stored on the summing node at the release with its autozero-phase value, seen at the sample through the hold loop's noise gain | the hold-phase density at the sample against (C_sum/Cf - 1) times the autozero-phase density at the release, both FD-referred, with their cross term over the interval |
| autozero switch | charge kT C_sum left on the summing node, read out over Cf | sqrt(kT C_sum) / Cf, FD-referred over the port's gain |
| bridge reset switch | kT/C on the 65 Cu of the bridge node, coupled in over Cb | sqrt(kT / 65 Cu) Cb / Cf, FD-referred |

C_sum is the whole capacitance on the summing node. The bench measures the noise gain C_sum/Cf as
the ratio of the OTA's hold density to its autozero density between 3 kHz and 30 kHz, where both
loops hold their low-frequency gain, so the extracted wiring and the OTA's gate are in it. Cf is
8 Cu at the corner plus the extracted wiring from the output to the summing node. At low frequency
the OTA's two values cancel down to its noise in unity gain, which is the part that the autozero
cannot remove because the output is read against VREF.

## Results

Figures are from `signoff sim signoff/yarix.toml noise --corner tt,slow,fast` on the extracted
core with schematic pixels, loads and bias, all in uV rms at FD. The port figures are per port.

| figure | tt | slow | fast |
|---|---|---|---|
| source follower (noise.sf_uv) | 62.3 | 53.8 | 71.8 |
| column load (noise.col_load_uv) | 72.5 | 63.7 | 83.1 |
| other hold devices (noise.other_uv) | 29.9 | 25.9 | 34.7 |
| OTA, each port (noise.ota_a_uv) | 167.3 | 147.6 | 196.0 |
| autozero kT/C, each port (noise.az_ktc_a_uv) | 103.8 | 88.3 | 123.4 |
| bridge kT/C, each port (noise.bridge_ktc_a_uv) | 2.3 | 2.0 | 2.7 |
| noise gain C_sum/Cf (noise.noise_gain_a) | 3.55 | 3.49 | 3.62 |
| C_sum in fF (noise.c_sum_a_ff) | 1609 | 1814 | 1422 |
| differential read noise (noise.vn_in_diff_uv) | 295.9 | 258.4 | 347.2 |
| same, earlier estimate | 293.9 | 261.0 | 339.4 |

The earlier estimate took the switch's kT/C over the 25 Cu of Cs, Cf and Cb and referred it
through the follower alone (77 uV at fast), and it counted the OTA twice, once in hold with the
CDS transfer and once in autozero integrated from 1 Hz. The two errors nearly cancel, so the
figure moves little. The OTA now carries about 64% of the variance at fast and the autozero
switch about 25%. A larger Cs and Cf at the same ratio lowers the kT/C term as the square root of
their size, and less wiring and gate on the summing node lowers the noise gain that the OTA sees.

## Transient check

`make noise-check CORNER=tt` runs the model bench at the corner and then checks the sampled terms
against seeded transient reads of the extracted core. A trrandom source in series with the OTA's
reference input carries the OTA's white floor, taken from its autozero density between 2 MHz and
5 MHz, and a current across port A's autozero switch carries each switch device's channel noise,
4kT times its conductance, following its overdrive as the switch opens. The read cycle is shortened
to 0.4 us of autozero and 0.55 us of hold, and the estimate is taken at that interval. Three seeds
of 70 reads each give 210 reads, and the rms of the output against a quiet run is known to about
5% at one sigma. You can run each source alone with `python3 -m yarix.noise_check RUN --sources
ota` or `switch`.

These runs are on the tt model bench run's extracted core, in uV rms at port A's output.

| source | estimate | transient, 210 reads |
|---|---|---|
| autozero switch alone | 180.2 (kT C_sum) | 125.8 +- 6.2 |
| OTA white floor alone | 172.2 | 228.2 +- 11.2 |
| both, in quadrature | 249.3 | 260.5 +- 8.9 |

The two terms together agree within 5%, so the estimate of the sampled noise stands at tt, but each
term alone does not. The switch leaves about 0.79 pF worth of kT/C charge on the summing node, not
the 1.61 pF of C_sum, because the OTA loop is still acting while the switch opens. The OTA's
sampled noise is 25% above its estimate, which takes the phases of the two transfers as equal.
Until the split is understood, read the two terms of the noise bench as one figure.
