* Charge-balancing reset network

.subckt resetnet VSS IN VREF VTH PHI_D PHI_A

* Creset, two 50 fF units matching those of Cint
* PLUS is the top plate, stepped VREF to VTH; MINUS is the bottom plate,
* which only ever sits at VREF or at the virtual ground, so its
* substrate parasitic carries no charge into the packet.
XCA TOP BOT cap_cmim w=5.77u l=5.77u
XCB TOP BOT cap_cmim w=5.77u l=5.77u

* bottom plate to IN: small, injection is a fixed part of every packet
XMBD BOT PHI_D IN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* bottom plate to VREF, on in idle and PHI_A
XMBA BOT PHI_A VREF VSS sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
* top plate to VTH: 0.6 V of gate drive at 1.08 V, charges 100 fF well inside 250 ns
XMTD TOP PHI_D VTH VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top plate back to VREF
XMTA TOP PHI_A VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends resetnet
