* Dark-current memory

.subckt darkmem VDD VSS VSW IN OUT VREF SAMPLE SAMPLE_B SLOW SLOW_B VBC

* copier, sourcing the held dark current into IN
* W/L 1/20 passes about 0.5 nA at VGS = 0 (ff, 70 C), level with the least
* dark current; 0.45 um2 of thin gate tunnels under 0.1 pA at 4 nA, tt
XMC D G IN VSS sg13_lv_nmos w=0.15u l=3u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* cascode: holds D near G so the drain overlap does not tunnel into G
XMK VDD VBC D VSS sg13_lv_nmos w=0.3u l=2u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Chold, top plate on G
* 3 pF: the OTA's noise freezes on G as kT over the OTA's output load, so
* Chold sets it rather than any transconductance. At 2 pF the recycling
* input stage's extra noise left 85 pA of dark calibration at ff_hot.
XCH G VSS cap_cmim w=44.7u l=44.7u

* write switch: thick oxide, no gate tunnelling, gate at VSW
XMS OUT SW G VSS sg13_hv_nmos w=0.6u l=0.45u as=0.20p ad=0.20p ps=1.88u pd=1.88u
* half-size dummy on G, driven in antiphase to cancel the switch's injection
XMD G SWB G VSS sg13_hv_nmos w=0.3u l=0.45u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* loop capacitor for the end of the write
* Five 100 fF units, 0.5 pF, narrow the band of noise that G freezes: the
* copier's channel noise and the shot noise freeze as 1/sqrt(C_loop), and
* the OTA's share falls with C_IN/C_loop. The top plate follows OUT through
* the whole write, so the bottom plate joins IN (at VREF) without a step.
* Both plates let go 1 us after hold, once G is frozen.
XCL1 TOPL BOTL cap_cmim w=8.16u l=8.16u
XCL2 TOPL BOTL cap_cmim w=8.16u l=8.16u
XCL3 TOPL BOTL cap_cmim w=8.16u l=8.16u
XCL4 TOPL BOTL cap_cmim w=8.16u l=8.16u
XCL5 TOPL BOTL cap_cmim w=8.16u l=8.16u
* Top plate to OUT while SAMPLE or SLOW is high: two minimum transmission
* gates, so the one that opens at hold injects almost nothing into G.
XMTN1 OUT SAMPLE TOPL VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMTP1 OUT SAMPLE_B TOPL VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMTN2 OUT SLOW TOPL VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMTP2 OUT SLOW_B TOPL VDD sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
* bottom plate to IN or VREF, both near 0.35 V
XMLI BOTL SLOW IN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMLR BOTL SLOW_B VREF VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* level shifter VDD to VSW, no static current
* pull-downs: 1.08 V of gate drive on thick oxide must beat the latch
XLN1 SWB SAMPLE VSS VSS sg13_hv_nmos w=2u l=0.45u
XLN2 SW SAMPLE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
* cross-coupled loads, long to stay weaker than the pull-downs
XLP1 SWB SW VSW VSW sg13_hv_pmos w=0.3u l=1u
XLP2 SW SWB VSW VSW sg13_hv_pmos w=0.3u l=1u
* SWB follows VSW up at power-up, so the latch starts with the write switch
* open while the VDD side is still too low to drive the pull-downs
XCSU SWB VSW cap_cmim w=2.5u l=2.5u

.ends darkmem
