* Kotix wire-load estimates for the runs outside the drawn core
* The core (driver, main stage, C1) is drawn and its extraction carries its own
* wiring, C1's bottom plate and the run from C1 to the main gates, so those parts
* of the first estimates are gone. What stays is the wide top-metal run from each
* core port to its lumped inductor or pad; each cap_cmim of the passives adds its
* bottom plate (about 0.5 % of its value) on the net that holds its MINUS pin. The
* bottom plates of the capacitors inside the bias, detector and mux blocks, and
* of the centre-tap decoupling, are not estimated yet.

.subckt kotix_wires drv_inp drv_inn drvp drvn mainp mainn outp outn tap_drv tap_out vdd rfin rfout vss

* balun to driver gates
xw_inp drv_inp vss cparasitic c=60f
xw_inn drv_inn vss cparasitic c=60f

* driver drain ports to L1 (C1's 4 fF bottom plate is in the extraction now)
xw_drvp drvp vss cparasitic c=86f
xw_drvn drvn vss cparasitic c=86f

* main gate ports to L2; the run from C1 to the main gates, half of the first
* 120 fF, is in the extraction now
xw_mainp mainp vss cparasitic c=60f
xw_mainn mainn vss cparasitic c=60f

* main drain ports to the transformer, sized for 70 mA peak
xw_outp outp vss cparasitic c=150f
xw_outn outn vss cparasitic c=150f

* pads
xw_rfin rfin vss cparasitic c=80f
xw_rfout rfout vss cparasitic c=80f

* supply feed from the VDD pad to each centre tap
rw_tap_drv vdd tap_drv 0.05
rw_tap_out vdd tap_out 0.03
.ends kotix_wires
