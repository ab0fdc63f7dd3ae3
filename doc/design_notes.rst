Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run that showed them.

OTA output common mode 50 mV low
--------------------------------

The stage-1 OTA settled its output common mode at 0.85 V instead of 0.90 V
(transient of stage 1 with ideal clocks, tt_027C_1v80). The bias copies were
single devices of 2 to 6.7 um while the OTA devices were 40 to 100 um wide, so
the two sat in different width bins of the kit's models and the tail carried
about 10 % more than the loads supplied; the CMFB had to pull its gate 50 mV
off its reference. The OTA is now built from fingers of exactly the bias
copies' size (``m`` fingers), and each copy sits under its own cascode so that
it sees the drain voltage of the device it stands for. The offset fell to
6 mV.

PMOS load in triode
-------------------

The load copy in the bias cell had 0.16 V across it against a saturation
voltage of 0.21 V (operating point of the bias cell, tt_027C_1v80). The
cascode-gate diode at one sixth of the cascode's W/L did not allow for the
cascode's body effect. The diode is now 0.6/0.25 um, about one eleventh; the
load keeps 80 to 100 mV above saturation at all four corners.

Tail in triode
--------------

At 10 uA/um the tail needed 0.19 V of drain voltage and had 0.175 V. The tail
is now fingers of 5/0.5 um at 4 uA/um, and the input common mode sits 0.2 V
above ground (10 k in the bias copy).

Loop bench operating point at ss_n40C_1v71
------------------------------------------

The .ac operating point did not converge within the bench's five minutes at
ss_n40C_1v71. The DC servo that holds each OTA's output common mode through a
1 GH choke had a gain of 10, which made the Newton iteration stiff. With a
gain of 1 the servo is still accurate (the OTA's own common-mode gain is near
50 dB) and the operating point converges in 18 s.

Sampling bench read the wrong instant when the phases were swapped
------------------------------------------------------------------

A test with p1 and p2 exchanged still passed, because the gap between the
phases looked the same. The post script now also checks that p1 falls near
falling CLK.

Clock generator
---------------

The first cut's early phase and strobe edges took 0.21 ns at ss_n40C_1v71;
their drivers were enlarged. The early-phase lead was 0.22 ns at
ff_n40C_1v89 because the pull-up of the hold gate was too strong (12 um); it is
3.5 um now and the lead is 0.32 to 0.55 ns over the corners. An 8 fF wire on
the non-overlap feedback net moved the non-overlap by 0.1 ns because the
long-channel inverter drove it directly; a short-channel inverter now drives
the wire.

Calibration solve
-----------------

The solve was slow because each update returned NumPy scalars; they are plain
floats now. A spectrum bug that counted DC as noise was caught only by the
engine test at first; a direct test (a DC shift leaves SNR unchanged) was
added.
