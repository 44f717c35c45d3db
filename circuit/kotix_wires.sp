* Kotix wire-load estimates for the schematic
* Dropped net by net once the core is drawn and extracted. RF nets carry the
* wide top-metal runs to the lumped inductors; each cap_cmim adds its bottom
* plate (about 0.5 % of its value) on the net that holds its MINUS pin. The
* bottom plates of the capacitors inside the bias, detector and mux blocks, and
* of the centre-tap decoupling, are not estimated yet.

.subckt kotix_wires drv_inp drv_inn drvp drvn mainp mainn outp outn tap_drv tap_out vdd rfin rfout vss

* balun to driver gates
xw_inp drv_inp vss cparasitic c=60f
xw_inn drv_inn vss cparasitic c=60f

* driver drains to L1, C1 bottom plates
xw_drvp drvp vss cparasitic c=90f
xw_drvn drvn vss cparasitic c=90f

* C1 to main gates and L2
xw_mainp mainp vss cparasitic c=120f
xw_mainn mainn vss cparasitic c=120f

* main drains to the transformer, sized for 70 mA peak
xw_outp outp vss cparasitic c=150f
xw_outn outn vss cparasitic c=150f

* pads
xw_rfin rfin vss cparasitic c=80f
xw_rfout rfout vss cparasitic c=80f

* supply feed from the VDD pad to each centre tap
rw_tap_drv vdd tap_drv 0.05
rw_tap_out vdd tap_out 0.03
.ends kotix_wires
