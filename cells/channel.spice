* Yarix dual-port read-out channel

.subckt channel vdda vddl vss vpix_hi vpix_lo iref vref pda pdb outa outb
+ rst tx sel az crst vpsel swap cmpclk trima5 trima4 trima3 trima2 trima1 trima0 trimah cmp

* Level shifters for every logic input
Xls_rst rst rst_h rst_hb vdda vddl vss ls_up
Xls_tx tx tx_h tx_hb vdda vddl vss ls_up
Xls_sel sel sel_h sel_hb vdda vddl vss ls_up
Xls_az az az_h az_hb vdda vddl vss ls_up
Xls_crst crst crst_h crst_hb vdda vddl vss ls_up
Xls_vpsel vpsel vpsel_h vpsel_hb vdda vddl vss ls_up
Xls_swap swap swap_h swap_hb vdda vddl vss ls_up
Xls_cmpclk cmpclk cmpclk_h cmpclk_hb vdda vddl vss ls_up
Xls_trim5 trima5 ta5 ta5b vdda vddl vss ls_up
Xls_trim4 trima4 ta4 ta4b vdda vddl vss ls_up
Xls_trim3 trima3 ta3 ta3b vdda vddl vss ls_up
Xls_trim2 trima2 ta2 ta2b vdda vddl vss ls_up
Xls_trim1 trima1 ta1 ta1b vdda vddl vss ls_up
Xls_trim0 trima0 ta0 ta0b vdda vddl vss ls_up
Xls_trimh trimah tah tahb vdda vddl vss ls_up

* Shared pixel rail
Xvpix vpix_hi vpix_lo vpix vpsel_h vpsel_hb vdda vss vpix_sel

* Pixel pair on its column loads
Xpixa pda cola vpix rst_h tx_h sel_h vss pixel4t
Xpixb pdb colb vpix rst_h tx_h sel_h vss pixel4t
Xloada cola vbn vbnc vss col_load
Xloadb colb vbn vbnc vss col_load

* Shared bias
Xbias iref vbn vbnc vbp vbpc vdda vss bias_gen

* CDS amplifiers, port B held at mid code 32 with its half step off
Xcore cola colb outa outb vref az_h az_hb
+ ta5 ta5b ta4 ta4b ta3 ta3b ta2 ta2b ta1 ta1b ta0 ta0b tah tahb
+ vdda vss vss vdda vss vdda vss vdda vss vdda vss vdda vss vdda
+ vbn vbnc vbp vbpc vdda vss cds_core

* Comparator and its input network
Xcmpin outa outb swap_h swap_hb crst_h vref cmpp cmpn vdda vss cmp_input
Xcmp cmpp cmpn cmpclk_h cmp vdda vddl vss cmp_sa

* Wire load estimates
* rail across both pixels and the select switches
Cwire_vpix vpix vss 100f
* outputs to the comparator input network
Cwire_outa outa vss 30f
Cwire_outb outb vss 30f
* comparator decision into the logic
Cwire_cmp cmp vss 20f
.ends
