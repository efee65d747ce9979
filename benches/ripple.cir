* ------------------------------------------------------------------
* ripple.cir: one leg at its lock code under supply ripple
* ------------------------------------------------------------------

.option method=trap klu

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

* The IP supply carries the ripple to the leg's straps, the code line
* buffers and the MID load. REF comes from outside the IP, so its buffer
* and route have a clean supply of their own.
Vip           ip_supply   0  sin({vdd} {ripple / 2} {ripple_frequency} 0 0 {ripple_phase})
Vref_supply   ref_supply  0  {vdd}
Xstrap_vdd    ip_supply leg_vdd  strap
Xstrap_vss    leg_vss   0        strap

* ------------------------------------------------------------------
* Reference and codes
* ------------------------------------------------------------------

* Instance and node names follow the line bench, whose operating point
* gives the starting guess.
Vref_source   ref_source  0  pulse(0 {vdd} {first_edge} 100p 100p {period/2 - 100p} {period})
Xrefbuf       ref_source ref_near ref_supply 0  outbuf
Xrefwire      ref_near ref 0                   route

Vcode11 code_source11 0 {code11 * vdd}
Vcode10 code_source10 0 {code10 * vdd}
Vcode9  code_source9  0 {code9 * vdd}
Vcode8  code_source8  0 {code8 * vdd}
Vcode7  code_source7  0 {code7 * vdd}
Vcode6  code_source6  0 {code6 * vdd}
Vcode5  code_source5  0 {code5 * vdd}
Vcode4  code_source4  0 {code4 * vdd}
Vcode3  code_source3  0 {code3 * vdd}
Vcode2  code_source2  0 {code2 * vdd}
Vcode1  code_source1  0 {code1 * vdd}
Vcode0  code_source0  0 {code0 * vdd}
Xcode11 code_source11 0 0 ip_supply ip_supply code11 sky130_fd_sc_hd__buf_2
Xcode10 code_source10 0 0 ip_supply ip_supply code10 sky130_fd_sc_hd__buf_2
Xcode9  code_source9  0 0 ip_supply ip_supply code9  sky130_fd_sc_hd__buf_2
Xcode8  code_source8  0 0 ip_supply ip_supply code8  sky130_fd_sc_hd__buf_2
Xcode7  code_source7  0 0 ip_supply ip_supply code7  sky130_fd_sc_hd__buf_2
Xcode6  code_source6  0 0 ip_supply ip_supply code6  sky130_fd_sc_hd__buf_2
Xcode5  code_source5  0 0 ip_supply ip_supply code5  sky130_fd_sc_hd__buf_2
Xcode4  code_source4  0 0 ip_supply ip_supply code4  sky130_fd_sc_hd__buf_2
Xcode3  code_source3  0 0 ip_supply ip_supply code3  sky130_fd_sc_hd__buf_2
Xcode2  code_source2  0 0 ip_supply ip_supply code2  sky130_fd_sc_hd__buf_2
Xcode1  code_source1  0 0 ip_supply ip_supply code1  sky130_fd_sc_hd__buf_2
Xcode0  code_source0  0 0 ip_supply ip_supply code0  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Leg, route and MID load
* ------------------------------------------------------------------

Xleg ref 0 0
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ 0 0 leg_out leg_vdd leg_vss leg
Xmidwire      leg_out mid 0  route
Xmidpin       mid 0          block_pin
Xmidload      mid 0 0 load_out ip_supply 0  inmux
