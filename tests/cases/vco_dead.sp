* Deliberate test case: a VCO stand-in whose tank never starts (no negative resistance: the bench's kick dies away), so the
* lock bench's band search must stop with an error rather than print figures.
.subckt vco tp tn ct vint vprop b0 b1 b2 b3 ib en vdd vss
Rib ib vss 10k
Rp tp ct 100
Rn tn ct 100
Rct ct vdd 100
.ends vco
.subckt coil_vco p n ct
R1 p ct 1meg
R2 n ct 1meg
.ends coil_vco
