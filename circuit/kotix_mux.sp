* Kotix test-pin mux: six switches from the replica, bias and detector nodes to TEST

.subckt kotix_mux vdd vddd vss sel0 sel1 sel2 sel3 sel4 sel5 rep_drv rep_main vcas vb_main vdet vdref test

* Each channel is a ratioed level shifter, two inverters and a switch, all thick oxide on VDD.
* The shifter has no latch: its weak pull-up holds the switch open whenever SEL is low or VDDD
* is missing, so VDD alone keeps the bias nodes apart and VDDD is not needed here.
* Each switch is an nmos beside two series pmos in their own well, which follows the signal
* while closed and goes to VDD while open. A plain TG of the same size reaches 130 kohm at
* 0.9 V from 1.65 V at ss, -40 C; free of the body effect, the pmos pair keeps the switch
* under 1.6 kohm from 0 V to VDD.

* IQ_DRV
xkeep0 sel0 vdd vss vss sg13_hv_nmos w=1u l=10u ng=1 $ holds SEL low without VDDD, 12 uA at ff, -40 C
xpull0 shift0 vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1 $ weak pull-up, 3 to 8 uA
xdown0 shift0 sel0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 $ holds shift below 20 mV at 1.08 V in
xen0p en0 shift0 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xen0n en0 shift0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xenb0p enb0 en0 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 $ drives 320u of switch pmos
xenb0n enb0 en0 vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xsw0n test en0 rep_drv vss sg13_hv_nmos w=80u l=0.6u ng=8 $ at 0.3 mA the replica still sees 0.63 V at ss, -40 C
xsw0p test enb0 well0 well0 sg13_hv_pmos w=160u l=0.5u ng=16 $ twice the nmos, two in series
xsw0q rep_drv enb0 well0 well0 sg13_hv_pmos w=160u l=0.5u ng=16
xwell0 well0 en0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* IQ_MAIN, sized as IQ_DRV
xkeep1 sel1 vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xpull1 shift1 vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xdown1 shift1 sel1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xen1p en1 shift1 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xen1n en1 shift1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xenb1p enb1 en1 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xenb1n enb1 en1 vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xsw1n test en1 rep_main vss sg13_hv_nmos w=80u l=0.6u ng=8
xsw1p test enb1 well1 well1 sg13_hv_pmos w=160u l=0.5u ng=16
xsw1q rep_main enb1 well1 well1 sg13_hv_pmos w=160u l=0.5u ng=16
xwell1 well1 en1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* VCAS, sized as IQ_DRV
xkeep2 sel2 vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xpull2 shift2 vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xdown2 shift2 sel2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xen2p en2 shift2 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xen2n en2 shift2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xenb2p enb2 en2 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xenb2n enb2 en2 vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xsw2n test en2 vcas vss sg13_hv_nmos w=80u l=0.6u ng=8
xsw2p test enb2 well2 well2 sg13_hv_pmos w=160u l=0.5u ng=16
xsw2q vcas enb2 well2 well2 sg13_hv_pmos w=160u l=0.5u ng=16
xwell2 well2 en2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* VB_MAIN, sized as IQ_DRV
xkeep3 sel3 vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xpull3 shift3 vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xdown3 shift3 sel3 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xen3p en3 shift3 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xen3n en3 shift3 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xenb3p enb3 en3 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xenb3n enb3 en3 vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xsw3n test en3 vb_main vss sg13_hv_nmos w=80u l=0.6u ng=8
xsw3p test enb3 well3 well3 sg13_hv_pmos w=160u l=0.5u ng=16
xsw3q vb_main enb3 well3 well3 sg13_hv_pmos w=160u l=0.5u ng=16
xwell3 well3 en3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* DET, sized as IQ_DRV
xkeep4 sel4 vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xpull4 shift4 vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xdown4 shift4 sel4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xen4p en4 shift4 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xen4n en4 shift4 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xenb4p enb4 en4 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xenb4n enb4 en4 vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xsw4n test en4 vdet vss sg13_hv_nmos w=80u l=0.6u ng=8
xsw4p test enb4 well4 well4 sg13_hv_pmos w=160u l=0.5u ng=16
xsw4q vdet enb4 well4 well4 sg13_hv_pmos w=160u l=0.5u ng=16
xwell4 well4 en4 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* DREF, sized as IQ_DRV
xkeep5 sel5 vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xpull5 shift5 vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xdown5 shift5 sel5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xen5p en5 shift5 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xen5n en5 shift5 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xenb5p enb5 en5 vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xenb5n enb5 en5 vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xsw5n test en5 vdref vss sg13_hv_nmos w=80u l=0.6u ng=8
xsw5p test enb5 well5 well5 sg13_hv_pmos w=160u l=0.5u ng=16
xsw5q vdref enb5 well5 well5 sg13_hv_pmos w=160u l=0.5u ng=16
xwell5 well5 en5 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

.ends kotix_mux
