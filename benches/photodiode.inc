* Pinned photodiode model

* Nominal fd capacitance at tt, for sizing the light charge
.param cfd_nominal = 8f

.subckt photodiode pd vss cpd=20f vpin=1.1 vsmooth=20m rleak=1t

* Store the photo charge
* Charge stops changing above vpin, so a transfer empties the well completely.
* The smoothing voltage only keeps the Newton steps well behaved.
Cwell pd vss Q='-cpd*vsmooth*ln(1 + exp((vpin - v(pd, vss))/vsmooth))'

* Hold the empty level
* The leak only gives the node a DC operating point; it moves under 0.1 fC in a read.
Vpin pin vss {vpin}
Rleak pd pin {rleak}
.ends
