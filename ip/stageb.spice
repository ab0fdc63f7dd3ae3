*------------------------------------------------------------------------------
* stageb.spice    Back-end stage: MDAC core and sub-ADC
*------------------------------------------------------------------------------
* Stage 3 gets its calibration lines from a caldac beside it in adc_top;
* stages 4 to 11 tie them low and take pin from ps.

.subckt stageb vinp vinn voutp voutn vrefp vrefn vcm vicm vbn vbnc vbpc vbp
+ ps pse pa pin sgn sgnb selt zert zers zerf st p1 p1b frc frcd1 frcd0 dh dl vdd vss

xsub vinp vinn vrefp vrefn st pa p1 p1b frc frcd1 frcd0 dh dl dup ddn dz vdd vss subadc

xcore vinp vinn voutp voutn voutp voutn cmfb tp tn vrefp vrefn vcm vicm vbn vbnc vbpc vbp
+ ps pse pa pin sgn sgnb selt zert zers zerf dup ddn dz vdd vss mdacb_core
.ends stageb
