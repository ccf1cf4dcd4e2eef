* Bench fixture

* supplies from zero in 10 us; the logic has its own rail
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 10u {vdd})
VSW vsw 0 PWL(0 0 10u {vsw})

* references and bias current with their source impedance
VREFS vref_s 0 PWL(0 0 10u 0.35)
RREF vref_s vref 1k
VTHS vth_s 0 PWL(0 0 10u 0.50)
RTH vth_s vth 1k
IBIAS vdd ibias PWL(0 0 10u 100n)

* detector capacitance
CDET in 0 200f

* reset released 2 us after the ramp
VRSTS rst_s 0 PWL(0 0 12u 0 12.001u {vdd})
RRST rst_s rst_n 1k

* channel and its logic, the event path's rails joined to VDD and VSS
XCH vdd 0 vdd 0 vsw in vref vth ibias az sample slow clr dumpen event channel
XCTL vddl 0 rst_n sync event az sample slow clr dumpen ready
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 controller
