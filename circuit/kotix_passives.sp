* Kotix lumped passives, outside the drawn core
* Each winding is a lumped inductor with series R = 2*pi*2.05G*L/10 (Q of 10 at
* 2.05 GHz). A centre-tapped winding is two halves coupled by 0.5, and each half
* couples to the other winding by 0.606, so the whole winding sees k = 0.7.
* Tuning capacitors are the kit's cap_cmim, repeated rather than multiplied.
* The single-ended windings return to RFIN_GND and RFOUT_GND, the ground pads
* beside their RF pads, so their f0 current stays out of the shared VSS wires.

.param kx_q = 10
.param kx_w0 = '2*3.14159265*2.05e9'
.param kx_k = 0.7
.param kx_khalf = 0.5
.param kx_kct = 'kx_k*sqrt(2 + 2*kx_khalf)/2'

* winding values
.param balun_l = 2.21n
.param l1_l = 12.2n
* L2 at 2.8 nH puts the main gate's tank above the band, so the gate's swing grows with drive at
* 2.3 GHz too; at 3.2 nH that growth ended near 2 GHz and P1dB at 2.3 GHz was 1.4 dB lower at tt.
* Below 2.8 nH the ff_cold stage expands further and its cascode passes its rating at P1dB.
.param l2_l = 2.8n
* Keep the primary near 2.4 nH: a sixth of it is all that the drains' 2f0 common mode sees, and
* 0.6 nH more there cost 0.85 dB of P1dB at 2.3 GHz at tt.
.param xfmr_l = 2.4n

.subckt kotix_passives rfin drv_inp drv_inn vb_drv drvp drvn tap_drv mainp mainn vb_main
+ outp outn tap_out rfout vss rfin_gnd rfout_gnd

* input balun: single-ended primary, centre-tapped secondary
lbal_p rfin bal_p1 'balun_l'
rbal_p bal_p1 rfin_gnd 'kx_w0*balun_l/kx_q'
lbal_a drv_inp bal_a1 'balun_l/3'
rbal_a bal_a1 vb_drv 'kx_w0*balun_l/kx_q/2'
lbal_b vb_drv bal_b1 'balun_l/3'
rbal_b bal_b1 drv_inn 'kx_w0*balun_l/kx_q/2'
kbal_ab lbal_a lbal_b 'kx_khalf'
kbal_pa lbal_p lbal_a 'kx_kct'
kbal_pb lbal_p lbal_b 'kx_kct'
* 1.1 pF shunt on the 50 ohm side
xcbal_p rfin rfin_gnd cap_cmim w=27.2u l=27.2u
* 2.3 pF across the driver gates
xcbal_s drv_inp drv_inn cap_cmim w=38.9u l=38.9u

* driver load L1, centre tap at VDD
ll1_a drvp l1_a1 'l1_l/3'
rl1_a l1_a1 tap_drv 'kx_w0*l1_l/kx_q/2'
ll1_b tap_drv l1_b1 'l1_l/3'
rl1_b l1_b1 drvn 'kx_w0*l1_l/kx_q/2'
kl1 ll1_a ll1_b 'kx_khalf'

* main gate inductor L2, centre tap at VB_MAIN
ll2_a mainp l2_a1 'l2_l/3'
rl2_a l2_a1 vb_main 'kx_w0*l2_l/kx_q/2'
ll2_b vb_main l2_b1 'l2_l/3'
rl2_b l2_b1 mainn 'kx_w0*l2_l/kx_q/2'
kl2 ll2_a ll2_b 'kx_khalf'

* 1:1 output transformer, centre-tapped primary at the drains
lxf_a outp xf_a1 'xfmr_l/3'
rxf_a xf_a1 tap_out 'kx_w0*xfmr_l/kx_q/2'
lxf_b tap_out xf_b1 'xfmr_l/3'
rxf_b xf_b1 outn 'kx_w0*xfmr_l/kx_q/2'
lxf_s rfout xf_s1 'xfmr_l'
rxf_s xf_s1 rfout_gnd 'kx_w0*xfmr_l/kx_q'
kxf_ab lxf_a lxf_b 'kx_khalf'
kxf_as lxf_a lxf_s 'kx_kct'
kxf_bs lxf_b lxf_s 'kx_kct'
* 0.4 pF shunt at RFOUT: the detector's tap adds about 0.46 pF there, and the
* 1.2 pF the transformer alone wants tipped the band down at 2.3 GHz
xcxf_s rfout rfout_gnd cap_cmim w=16.3u l=16.3u
* 1.35 pF across the drains, which add their own
xcxf_p outp outn cap_cmim w=30u l=30u
.ends kotix_passives
