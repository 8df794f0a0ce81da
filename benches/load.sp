Compliance of the column load over a full-scale read

* Supply and bias from the corner
Vdda vdda 0 {vdd}
Iref vdda iref 2u
.include cells/bias_gen.spice
Xbias iref vbn vbnc vbp vbpc vdda 0 bias_gen

* Column held by a source that the sweep moves
Vcol col 0 2.5
Xload col vbn vbnc 0 col_load

.control
set num_threads=1
save i(vcol)

* Sweep the column down over the read's range
dc vcol 2.5 0.9 -0.01
let sink = -i(vcol)
let reference = sink[0]
let change = 100 * abs(sink - reference) / reference
let i_change_pct = vecmax(change)
let i_sink_ua = 1e6 * reference
let i_low_ua = 1e6 * sink[length(sink) - 1]
echo "i_sink_ua = $&i_sink_ua"
echo "i_low_ua = $&i_low_ua"
echo "i_change_pct = $&i_change_pct"
.endc
.end
