* Deliberate test case: behavioural stand-ins for the vco, coil_vco and vco_buf cells, for the vco bench's own test
* of its reader (design review R29). They model no circuit of the project. The tank voltage is a sine whose frequency
* follows the band code, vint and vprop; on the band whose code is the parameter dead_code (-1: none), at vint above
* dead_vint (0: the whole band), the tank fails as dead_kind says: 0, it latches (a steady 0.1 V across it, no zero
* crossing); 1, the oscillation dies away (a 0.3 ns decay: the tank still crosses zero, ever more faintly); 2, a slow
* start that ends below the bench's 0.1 V swing. The run deck sets vdd, dead_code, dead_vint and dead_kind.
* Frequency, GHz: 7.2 at band 0 less 80 MHz a band, 250 MHz/V on vint and 130 MHz/V on vprop about vdd/2, so at
* vdd 1.2 V the bench must give fmax 7.275, fmin 5.925 GHz, overlap 46.67 %, Kvi 250 and Kvp 130 MHz/V.
* The bias cell's stand-in: ideal 50 uA into each current output and 2 kohm across the supply, taps open.
.subckt vco tp tn ct vint vprop b0 b1 b2 b3 ib en vdd vss
* band code from the bits (each at 0 or vdd)
Bc code vss V = (v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(b3,vss) > v(vdd,vss)/2 ? 8 : 0)
* frequency, GHz
Bf fg vss V = 7.2 - 0.08*v(code,vss) + 0.25*(v(vint,vss) - v(vdd,vss)/2) + 0.13*(v(vprop,vss) - v(vdd,vss)/2)
* 1 where the tank fails
Bd fails vss V = (abs(v(code,vss) - dead_code) < 0.5) && (v(vint,vss) > dead_vint) ? 1 : 0
* differential amplitude (V peak), zero with en low
Ba amp vss V = (v(en,vss) > v(vdd,vss)/2 ? 1 : 0) * (v(fails,vss) > 0.5 ?
+ (dead_kind < 0.5 ? 0 : (dead_kind < 1.5 ? 0.6*exp(-time/0.3n) : 0.05*(1 - exp(-time/1n)))) : 0.6)
* the latched tank's steady offset
Bo off vss V = (v(en,vss) > v(vdd,vss)/2 ? 1 : 0) * (v(fails,vss) > 0.5 ? (dead_kind < 0.5 ? 0.1 : 0) : 0)
Bp tp vss V = 0.6 + (v(off,vss) + v(amp,vss)*sin(2*pi*v(fg,vss)*1e9*time + 1))/2
Bn tn vss V = 0.6 - (v(off,vss) + v(amp,vss)*sin(2*pi*v(fg,vss)*1e9*time + 1))/2
* a load on the supply, the bias input and the control inputs
Rsup vdd vss 400
Rib ib vss 10k
Rvi vint vss 1meg
Rvp vprop vss 1meg
Ren en vss 1meg
Rct ct vss 1meg
* the slow nodes that the bench's settled start hands over (.ic): resistors to vdd, modelling nothing
Rga1 ga1 vdd 1meg
Rga2 ga2 vdd 1meg
Rgb1 gb1 vdd 1meg
Rgb2 gb2 vdd 1meg
Rvga vga vdd 1meg
Rvgb vgb vdd 1meg
Rpg pg vdd 1meg
.ends vco
.subckt coil_vco p n ct
R1 p ct 1meg
R2 n ct 1meg
.ends coil_vco
.subckt vco_buf inp inn outp outn ib en vdd vss
Ep outp vss inp vss 0.6
En outn vss inn vss 0.6
Rsup vdd vss 600
Rib ib vss 10k
Ren en vss 1meg
* the slow nodes that the bench's settled start hands over: resistors to vdd, modelling nothing
Rgp gp vdd 1meg
Rgn gn vdd 1meg
Rvb vb vdd 1meg
Rtl tl vdd 1meg
.ends vco_buf
.subckt bias en vdd vss ib_vco ib_buf ib_ilfd ib_cpi ib_cpp vmid vcm vlo vhi vcas
Ivco vdd ib_vco 50u
Ibuf vdd ib_buf 50u
Iilfd vdd ib_ilfd 50u
Icpi vdd ib_cpi 50u
Icpp vdd ib_cpp 50u
Rsup vdd vss 2k
.ends bias
