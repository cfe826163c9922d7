* ideal stand-in of baize_mux with known force resistances
* slice k: stub_ronk*(1 + stub_slope*v(ek)) from fel to ek while sk is high, 1 kOhm sense,
* 1 kOhm hold to vss while sk is low
.subckt baize_mux vdd vss s0 s1 s2 s3 s4 s5 s6 s7 fel kel e0 e1 e2 e3 e4 e5 e6 e7
bf0 fel e0 i = (v(s0) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e0))/(stub_ron0*(1 + stub_slope*v(e0)))
bk0 kel e0 i = (v(s0) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e0))/1k
bh0 e0 vss i = (1 - (v(s0) > 0.5*v(vdd) ? 1 : 0))*v(e0)/1k
bf1 fel e1 i = (v(s1) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e1))/(stub_ron1*(1 + stub_slope*v(e1)))
bk1 kel e1 i = (v(s1) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e1))/1k
bh1 e1 vss i = (1 - (v(s1) > 0.5*v(vdd) ? 1 : 0))*v(e1)/1k
bf2 fel e2 i = (v(s2) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e2))/(stub_ron2*(1 + stub_slope*v(e2)))
bk2 kel e2 i = (v(s2) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e2))/1k
bh2 e2 vss i = (1 - (v(s2) > 0.5*v(vdd) ? 1 : 0))*v(e2)/1k
bf3 fel e3 i = (v(s3) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e3))/(stub_ron3*(1 + stub_slope*v(e3)))
bk3 kel e3 i = (v(s3) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e3))/1k
bh3 e3 vss i = (1 - (v(s3) > 0.5*v(vdd) ? 1 : 0))*v(e3)/1k
bf4 fel e4 i = (v(s4) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e4))/(stub_ron4*(1 + stub_slope*v(e4)))
bk4 kel e4 i = (v(s4) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e4))/1k
bh4 e4 vss i = (1 - (v(s4) > 0.5*v(vdd) ? 1 : 0))*v(e4)/1k
bf5 fel e5 i = (v(s5) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e5))/(stub_ron5*(1 + stub_slope*v(e5)))
bk5 kel e5 i = (v(s5) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e5))/1k
bh5 e5 vss i = (1 - (v(s5) > 0.5*v(vdd) ? 1 : 0))*v(e5)/1k
bf6 fel e6 i = (v(s6) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e6))/(stub_ron6*(1 + stub_slope*v(e6)))
bk6 kel e6 i = (v(s6) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e6))/1k
bh6 e6 vss i = (1 - (v(s6) > 0.5*v(vdd) ? 1 : 0))*v(e6)/1k
bf7 fel e7 i = (v(s7) > 0.5*v(vdd) ? 1 : 0)*(v(fel) - v(e7))/(stub_ron7*(1 + stub_slope*v(e7)))
bk7 kel e7 i = (v(s7) > 0.5*v(vdd) ? 1 : 0)*(v(kel) - v(e7))/1k
bh7 e7 vss i = (1 - (v(s7) > 0.5*v(vdd) ? 1 : 0))*v(e7)/1k
rfel fel vss 1g
rkel kel vss 1g
.ends baize_mux
