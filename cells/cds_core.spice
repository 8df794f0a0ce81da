* CDS core, ports A and B

.include ota_fc.spice
.include cds_net.spice
.include cds_amp.spice

.subckt cds_core cola colb outa outb vref az azb
+ ta5 ta5b ta4 ta4b ta3 ta3b ta2 ta2b ta1 ta1b ta0 ta0b tah tahb
+ tb5 tb5b tb4 tb4b tb3 tb3b tb2 tb2b tb1 tb1b tb0 tb0b tbh tbhb
+ vbn vbnc vbp vbpc vdda vss

* Port A
Xampa cola outa vref az azb ta5 ta5b ta4 ta4b ta3 ta3b ta2 ta2b ta1 ta1b ta0 ta0b tah tahb
+ vbn vbnc vbp vbpc vdda vss cds_amp

* Port B
Xampb colb outb vref az azb tb5 tb5b tb4 tb4b tb3 tb3b tb2 tb2b tb1 tb1b tb0 tb0b tbh tbhb
+ vbn vbnc vbp vbpc vdda vss cds_amp
.ends
