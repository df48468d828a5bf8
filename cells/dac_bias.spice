* DAC bias, boost and range switches

.subckt dac_bias VDDA VSS IREF RG C0 C1 C2 IM GP GN VCP VCN RNG0 RNG1 RNG2 RNG0B RNG1B RNG2B PD PDB

* Hold the reference diode's drain below its cascode gate
XRBIAS IREF RG VSS rhigh w=1u l=46u $ 62 kOhm, 0.25 V at 4 uA

* Cascode gate switches
XS0 C0 RNG0 IREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 1.1 V with a VDDA gate
XS0B C0 RNG0B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XS1 C1 RNG1 IREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 1.1 V with a VDDA gate
XS1B C1 RNG1B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XS2 C2 RNG2 IREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes about 1.1 V with a VDDA gate
XS2B C2 RNG2B VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* Steer IM into the replica during the boost
XMSIG GP BOOST IM VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries 56 uA on the top range with a few mV drop
XMSIR REPLICA BOOSTB IM VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as MSIG

* Cascode bias from eight LSB of the master current
XMPB1 VCN GP VDDA VDDA sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ eight units of W/L at a short length, for little load on GP
XMNB1 VCN VCN VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low W/L puts VCN one saturation voltage above the cascode VGS
XMNB2 VCP VCN VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as MNB1
XMPB2 VCP VCP VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low W/L puts VCP one saturation voltage below the cascode VSG

* Wake-up timer
* The timer runs on a copy of IM, so it starts when IM arrives and scales with the range.
* The keeper latches TIMER at VDDA after the trip, so the NAND draws no current afterwards.
* A strong keeper snapped TIMER within a few ns, and mismatch samples stopped there
* with a timestep too small.
XMTC TIMER REPLICA VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one LSB from the replica
XCT TIMER VSS cap_cmim w=10.7u l=10.7u $ 0.17 pF, trips about 0.55 us after IM on range 1
XMTR TIMER PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, minimum
XMTK TIMER TIMERB VDDA VDDA sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper, so the trip takes about 0.2 us rather than 2 ns
XMTP1 TIMERB TIMER VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMTP2 TIMERB PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMTN1 TIMERB TIMER TX VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMTN2 TX PDB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMBP1 BOOSTB PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMBP2 BOOSTB TIMERB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMBN1 BOOSTB PDB BX VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMBN2 BX TIMERB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XCBB BOOSTB VSS cap_cmim w=8.2u l=8.2u $ 0.1 pF softens the boost's end to a few ns, which the solver needed at slow_cold
XCB BOOST VSS cap_cmim w=8.2u l=8.2u $ same as CBB, so both boost lines move together
XMBP3 BOOST BOOSTB VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the switch gates
XMBN3 BOOST BOOSTB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the switch gates

* Replica and boost currents
* While BOOST is high, IM runs in the replica, and the replica sets K = 7 times IM into
* GN and 8 times IM out of GP. Widths of MBPS and MBNS are trimmed for 7 and 8 at tt, range 1.
XMREP REPLICA REPLICA VDDA VDDA sg13_hv_pmos w=64u l=2u as=21.76p ad=21.76p ps=128.7u pd=128.7u $ 16 units of W/L at L 2u, small enough to settle in 50 ns
XMREPU REPLICA BOOST VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the replica and its copies off
XMBPS GN REPLICA VDDA VDDA sg13_hv_pmos w=86u l=0.6u as=29.24p ad=29.24p ps=172.7u pd=172.7u $ short, to keep the replica fast, trimmed to 7 IM
XMBPN NBOOST REPLICA VDDA VDDA sg13_hv_pmos w=64u l=2u as=21.76p ad=21.76p ps=128.7u pd=128.7u $ same as the replica
XMNBD NBOOST NBOOST VSS VSS sg13_hv_nmos w=19.2u l=2u as=6.528p ad=6.528p ps=39.08u pd=39.08u $ 16 NMOS units of W/L at L 2u
XMNBO NBOOST BOOSTB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns MBNS off
XMBNS GP NBOOST VSS VSS sg13_hv_nmos w=149u l=2u as=50.66p ad=50.66p ps=298.7u pd=298.7u $ eight times MNBD, trimmed to 8 IM

* Boost diodes
* The diodes are switched at the drain, because a gate switch kicks the line as it opens.
XMDPB DPB GP VDDA VDDA sg13_hv_pmos w=333u l=1.75u as=113.2p ad=113.2p ps=666.7u pd=666.7u $ 112 units of W/L at quarter length, trimmed to match the master
XMSDP GP BOOSTB DPB VDDA sg13_hv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ carries 390 uA on the top range
XMDNB DNB GN VSS VSS sg13_hv_nmos w=202u l=2.5u as=68.68p ad=68.68p ps=404.7u pd=404.7u $ 112 units of W/L at one eighth length, trimmed to match the master
XMSDN GN BOOST DNB VSS sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries 390 uA on the top range

* Power-down clamps
XMCP1 GP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMCP2 VCP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMCN1 GN PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMCN2 VCN PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

XPD1 IREF PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XPD2 RG PD VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

.ends dac_bias
