.subckt heastep_sampler VIN VOUT TRACK VDDS VSS

* track phases
* inv_1 keeps the load on the shared TRACK net small, inv_4 drives the gate pull-down
xtin trkb1 TRACK VDDS VSS sg13g2_inv_1
xtbuf trk trkb1 VDDS VSS sg13g2_inv_2
xhold trkb trk VDDS VSS sg13g2_inv_4

* delayed phases
* gdly turns the gate connect off after the pull-down has started, so its gate kick lands
* on the floating boost capacitor and not on the switch gate
xgd1 gd1 trkb VDDS VSS sg13g2_inv_1
xgd2 gdly gd1 VDDS VSS sg13g2_inv_1
* pdly holds the gate low until the gate connect is on, so the released gate does not dip below ground
xgd3 gd3 gdly VDDS VSS sg13g2_inv_1
xgd4 pdly gd3 VDDS VSS sg13g2_inv_1
* cbdn grounds the bottom plate only after the transmission gate has opened
xdly1 dly1 trk VDDS VSS sg13g2_inv_1
xdly2 dly2 dly1 VDDS VSS sg13g2_inv_1
xcbdn cbdn trk dly2 VDDS VSS sg13g2_nor2_1
* pgate turns the transmission gate's pmos on only after dly2, once the nmos has lifted
* the bottom plate, so the edge's overshoot on pgate never meets a grounded drain
xpon pon trk dly2 VDDS VSS sg13g2_and2_1
xpgate pgate pon VDDS VSS sg13g2_inv_1

* main switch
* 14u: ron 68 to 100 ohm at ss_cold over 0.25 V to 1.05 V, charge kept low for the pedestal
xsw VOUT gate VIN VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u

* boost capacitor
* 0.73 pF, about eight times the gate node, keeps the boosted drive near 0.92 vdd
xcb top bot cap_cmim w=22u l=22u
* bottom-plate wiring
xwbot bot VSS cparasitic c=10f

* bottom plate to the input
* A transmission gate on the logic phases charges the bottom plate at once, because the
* thick-oxide gate connect is too weak at ss_cold to start the boost on its own.
* 2u: with the gate connect, the gate reaches vin + 0.9 V within 2.2 ns of TRACK at ss_cold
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
* 6u: holds the gate against the kicks of the tracking edge, within 40 mV of ground at ss_cold
xpdh gate pdly VSS VSS sg13_hv_nmos w=6u l=0.45u ad=2.04p as=2.04p pd=12.68u ps=12.68u

.ends heastep_sampler
