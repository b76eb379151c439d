.subckt heastep_sampler VIN VOUT TRACK VDDS VSS

* track phases
* The first two stages are discrete so that each tracking edge ramps while its hold edge
* stays fast. A slow fall of trkb1 and the capacitor on trk keep trk within 15 mV of ground
* at the tracking edge, and a slow fall of trkb lets xpd release the switch gate without
* kicking it below ground, while the input sits 30 mV under VDDS at ss_cold.
* 1.12u: pull-up of an inv_1, a small load on the shared TRACK net
xtinp trkb1 TRACK VDDS VDDS sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
* 0.74u/1u: trkb1 falls over about 170 ps at ss_cold
xtinn trkb1 TRACK VSS VSS sg13_lv_nmos w=0.74u l=1u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xtbuf trk trkb1 VDDS VSS sg13g2_inv_2
* 20 fF: halves the dip that the inv_2's nmos leaves on trk as it turns off
xctrk trk VSS cap_cmim w=3.6u l=3.6u
* 4.48u: pull-up of an inv_4, so the rising trkb still sets a fast sampling edge
xholdp trkb trk VDDS VDDS sg13_lv_pmos w=4.48u l=0.13u ng=4 ad=0.85p as=1.19p pd=6u ps=8.84u
* 0.74u/0.5u: trkb falls over about 150 ps at ss_cold
xholdn trkb trk VSS VSS sg13_lv_nmos w=0.74u l=0.5u ad=0.25p as=0.25p pd=2.16u ps=2.16u

* delayed phases
* gdly turns the gate connect off after the pull-down has started, so its gate kick lands
* on the floating boost capacitor and not on the switch gate
xgd1 gd1 trkb VDDS VSS sg13g2_inv_1
* 1.12u: pull-up of an inv_1, the gate connect turns off as before
xgd2p gdly gd1 VDDS VDDS sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
* 0.74u/0.5u: a slower fall of gdly pulls the switch gate under 20 mV below ground as the
* gate connect turns on
xgd2n gdly gd1 VSS VSS sg13_lv_nmos w=0.74u l=0.5u ad=0.25p as=0.25p pd=2.16u ps=2.16u
* pdly holds the gate low until the gate connect is on, so the released gate does not dip below ground
xgd3 gd3 gdly VDDS VSS sg13g2_inv_1
xgd4 pdly gd3 VDDS VSS sg13g2_inv_1
* cbdn grounds the bottom plate only after the transmission gate has opened
xdly1 dly1 trk VDDS VSS sg13g2_inv_1
xdly2 dly2 dly1 VDDS VSS sg13g2_inv_1
xcbdn cbdn trk dly2 VDDS VSS sg13g2_nor2_1

* pmos gate drive
* pgate turns the transmission gate's pmos on only after dly2, once the nmos has lifted
* the bottom plate. The nand drives it through a resistor, which takes the edge overshoot
* off pgate. In hold the pmos's drain sits at ground, so a weak bleeder holds pgate about
* 20 mV below VDDS, where no glitch on pgate or on the bottom plate reaches VDDS.
xpgate pgd trk dly2 VDDS VSS sg13g2_nand2_1
* 21 kohm at ss_cold, about 120 ps with the pmos gate
xrpg pgd pgate VSS rppd w=0.5u l=38u
* 0.15u/20u: about 1 uA in hold, none while tracking
xbleed pgate pgate VSS VSS sg13_lv_nmos w=0.15u l=20u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* main switch
* 14u: ron 70 to 110 ohm at ss_cold over 0.25 V to 1.05 V (sampler bench on the extracted
* layout of cc3243e), charge kept low for the pedestal
xsw VOUT gate VIN VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u

* boost capacitor
* 0.73 pF, about eight times the gate node, keeps the boosted drive near 0.92 vdd
xcb top bot cap_cmim w=22u l=22u

* bottom plate to the input
* A transmission gate on the logic phases charges the bottom plate at once, because the
* thick-oxide gate connect is too weak at ss_cold to start the boost on its own.
* 2u: with the gate connect, the gate reaches vin + 0.9 V within 3 ns of TRACK at ss_cold
xbotm bot trk VIN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbotp bot pgate VIN VDDS sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2u: the bottom plate has the whole hold phase to discharge. Thick oxide, because its gate
* overshoots VDDS at the tracking edge while its source sits at ground.
xbotn bot cbdn VSS VSS sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* boost capacitor recharge, thick oxide because the top plate reaches vin + vdd
* 2u: the boost capacitor has the whole hold phase to recharge
xchg VDDS gate top top sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* gate connect, thick oxide
* 6u: strong enough to lift the gate node once the bottom plate has risen
xgate gate gdly top top sg13_hv_pmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* gate pull-down, thick oxide, sets the sampling edge
* 6u: gate falls within about 0.2 ns, so the turn-off instant moves under 10 ps over the range
xpd gate trkb VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* 6u: holds the gate against the kicks of the tracking edge
xpdh gate pdly VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u

.ends heastep_sampler
