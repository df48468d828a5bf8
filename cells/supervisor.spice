* Supervisor, VDDD brown-out

.subckt supervisor VDDA VDDD VSS VREF PDF PDH PDHB CLKLOSS PD PDB ABORT

* hold the host's PD without VDDD
* The ordinary shifter has no pull-down without VDDD, so its low side floats up
* to about 1.1 V and the gates below would draw 250 nA. These weak NMOS complete
* its latch, so both sides keep full swing.
XMKH PDH PDHB VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ far weaker than the shifter's 3 um pull-downs
XMKHB PDHB PDH VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* enable while neither PD is high
XMENP1 EN1 PDH VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENP2 EN PDF EN1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN1 EN PDH VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENN2 EN PDF VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMENBP ENB EN VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENBN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias from VREF
XRB1 VREF RB1 VSS rhigh w=0.5u l=34u b=9 $ three 1.1 MOhm units, about 0.2 uA
XRB2 RB1 RB2 VSS rhigh w=0.5u l=34u b=9
XRB3 RB2 RB3 VSS rhigh w=0.5u l=34u b=9
XMBS RB3 EN NB VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBD NB NB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBO NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBM PB NB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB PB PB VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBO PB EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* threshold divider from VREF
* RH sits in the divider only while tripped, which raises the tap by the hysteresis.
XMRS VREF EN RT0 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRT RT0 REF VSS rhigh w=0.5u l=34u b=9 $ one unit above three puts the tap at 0.75 VREF, 0.945 V
XRB4 REF RD1 VSS rhigh w=0.5u l=34u b=9
XRB5 RD1 RD2 VSS rhigh w=0.5u l=34u b=9
XRB6 RD2 RH VSS rhigh w=0.5u l=34u b=9
XRHY RH VSS VSS rhigh w=0.5u l=14u b=9 $ shorter unit, lifts the tap by about 40 mV
XMHY RH TB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator, VDDD against the tap
XMT TAIL PB VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies the 0.2 uA bias
XMI1 DM REF TAIL VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ large pair for a small offset
XMI2 X VDDD TAIL VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML1 DM DM VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 X DM VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXO X ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks X low, so a start with VDDD good cannot trip
XMS2 Y X VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice XML2, so the stage switches where the pair balances
XMS2P Y PB VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMYO Y EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCY Y VSS cap_cmim w=3u l=3u $ slows the edge that switches the hysteresis, see the design notes

* square the trip
XMTP TRIP Y VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, for little crossing current on a slow VDDD
XMTN TRIP Y VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTBP TB TRIP VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTBN TB TRIP VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tell a forced PD from the host's
* The fail-safe shifter's output moves a few ns after the ordinary one at every
* host edge. FN falls through a long stack into CF, so only a forced PD that
* lasts about 70 ns sets the latch.
XMFP1 FN PDF VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFP2 FN PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMFN1 FN PDF F1 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFN2 F1 PDHB F2 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFN3 F2 VDDA F3 VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMFN4 F3 VDDA VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCF FN VSS cap_cmim w=8u l=8u $ about 96 fF
XMFIP FORCED FN VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFIN FORCED FN VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set-dominant latch
* QB = not (TRIP or CLKLOSS or PDHB (Q or FORCED)), so only the host's PD clears it
* and a forced PD sets it.
XMLP1 L1 TRIP VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP2 L2 CLKLOSS L1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP3 QB PDHB L2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP4 L3 Q L2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLP5 QB FORCED L3 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLN1 QB TRIP VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLN2 QB CLKLOSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLN3 QB PDHB L4 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLN4 L4 Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLN5 L4 FORCED VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQP Q QB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drive the analog power-down line
XMDP1 D1 PDF VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDP2 PDB Q D1 VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN1 PDB PDF VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDN2 PDB Q VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP3 PD PDB VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the switches of every block
XMDN3 PD PDB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ABORT at the logic supply
XMAP ABORT QB VDDD VDDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, because its gate drive is only VDDD, 1.08 V at slow_cold
XMAN ABORT QB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends supervisor
