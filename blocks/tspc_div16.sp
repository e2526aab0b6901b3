* tspc_div16: divide-by-16 of the ILFD's 3.2 GHz clock into fb for the PFD, with the 16 phases j0..j7 for the
* logic's phase sampler (design review R10, R16, R23). A TSPC toggle flop T at the clock rate, a self-correcting
* Johnson ring of 4 TSPC flops at half rate and 4 shadow flops on the other half-rate edge (the 16 phases), a
* release synchroniser S that samples rstb on clk, and a full-rate retiming flop R whose output stage is fb.
* Ports:
*   clk, clkb  in   the divider converter's CMOS clock pair: clk drives T, S and R; clkb a dummy load that
*                   matches clk's, so the converter's two sides see one load (about 48 fF a side with wire)
*   rstb       in   the logic's div_rstb: low resets the divider at once (through S's reset PMOS); its rise is
*                   taken on clk by S
*   j0..j7     out  the Johnson state, 5 fF pins for the logic; j0, j1, j2 high in reset (state 3)
*   fb         out  to the PFD's fb input (10 fF and 8 fF of wire): not j7 two clk edges late, high in reset
*   vdd, vss        1.2 V supply
*   ktff            T's devices, k times the ring flop's (2)
* Timing budget (clk 3.2 GHz in lock, a 312.5 ps period; the highest clock the divider can see is half the VCO's
* top, about 3.4 GHz at ss_hot, and row div_margin asks 15 % above it; the div bench chirps to 1.4 times it):
*  - release: S's aperture o_miss (how long after rstb's rise a clk edge must come to be counted) lies within a few
*    ps of zero at every corner. S's own edge E1 moves nothing; rst_s's fall after E1, its two inverters and T's
*    recovery must fit the clk period before E2: about 175 ps of the 312.5 at ss_hot.
*  - fb: R's clk-to-fb is 52 / 71 / 98 ps at ff_cold / tt / ss_hot (the divider with its converter from a sine at
*    the ILFD's swing, a development study): fb rises that long after the 16th rising clk edge after release,
*    then every 16. The closing window over the ILFD's phase at release (the same study, with the lock bench's
*    30 ps release) is one clk period wide, -230 .. +82 / -214 .. +99 / -186 .. +127 ps at ff_cold / tt / ss_hot;
*    the preset moves it in whole clk periods only, and this position is the nearer to centred.
*  - R's setup at ss_hot, 3.90 GHz (a 256 ps period: the corner's VCO top halved + 15 %): x3 falls 334 ps and rises 410 ps after the ring's clk edge,
*    and xa crosses mid-rail 43 ps (fb's rise: up, 85 ps after ck's fall) and 46 ps (fb's fall: down, 57 ps after
*    x3) before R's edge, two periods (513 ps) after the ring's. R's hold at ff_cold, 3.2 GHz: at a data edge x3
*    moves 188 ps (fall) and 225 ps (rise) after it, while xt rises 55 ps and xts falls 79 ps after it, cutting
*    stage 1 (133 and 146 ps of room); at the edge between, y is down 21 ps after it and xts rises 59 ps after it
*    (38 ps of room; 69 ps at ss_hot).
*  - every other link has a whole clk period (the ring two) to settle.
*  - fb's fall is not timed (the PFD takes fb's rises only): it ends in the clk period after its edge (0.19 / 0.34 /
*    0.12 V after ck's first high half at tt / ss_hot / ff_cold), and a held-high fb dips 0.12 V at each clk edge
*    (the n-latch's foot conducts until y falls).
* Why S and R (design review R23): the loop closes on the first fb edge after release, so the release's latency
* (o_miss plus the delay from the counted clk edge to fb) must move little with the corner against the fixed clk
* period. S takes rstb's rise through its first stage's NMOS, also while ck is high, so o_miss is S's aperture, a
* few ps; its output rst_s holds the rest of the divider in reset (asynchronously when rstb falls) and lets it go
* just after E1, and T has the next clk period to recover. R takes fb from the ring two clk periods after the ring
* moves, so the latency's second part is one TSPC flop, clk-to-fb.
* R: it takes the ring's node x3 (= e3) on clk at the clk edges where the ring moves, two clk periods after the
* move that it takes, and holds at the edges between. x3 goes straight to gates of R's first stage (a TSPC output
* floats while its clock is low, so it may not feed a pass gate), and the 2:1 mux is merged into that stage: while
* xt is low (the ring's next edge is a data edge) stage 1 is the flop's p-latch on x3, through a third series PMOS
* (sh = xt) and a second series NMOS (sd = xts = not xt); while xt is high both are cut and xa keeps the value taken
* at the data edge, so the edge between re-evaluates the same value (no hold input, no loop through fb). R
* inverts, x = not e3, which is fb's own polarity: fb is R's output stage, with no inverter after it. fb's rise
* (the PFD's edge, e3's fall): x3 falls (F3's one-stage edge), xa rises through the three PMOS in ck's low half
* before R's edge, then at the edge y falls and fb rises. fb's fall (e3's rise): x3 rises (F3's two-stage edge), xa
* falls through the NMOS pair (no clock in it, so it may come late in ck's low half), and fb falls at the edge.
* Toggle flop T (d = its own x: the flop inverts) halves the clock: xt toggles on every rising clk
* edge from E2 on. ckr = xt through two inverters clocks the ring on xt's rise (E2, E4, ...); ckh =
* not xt through five inverters clocks the shadows on xt's fall (E3, E5, ...), one clk period (and
* three inverters) later. T, S and R run at the full rate.
* Ring (even phases e0..e3 = j1, j3, j5, j7): e(i) <= e(i-1), e0 <= not e3, except stage 2, whose
* input is MAJ(e0, e1, e2): on the 8 legal states it equals e1; from any of the 8 illegal states the
* ring is back on the legal sequence within 3 half-rate clocks (exhaustive check of all 16).
* Shadows: s(m) <= the ring's e(m) one clk period after the ring moved, so the ring and its shadows step as
* one 8-bit Johnson ring at the clk rate, one bit each clk edge: e0, s0, e1, s1, e2, s2, e3, s3.
* Pins: j(2m+1) = e(m), j(2m+2) = s(m), j0 = not s3: j(i) <= j(i-1), j0 <= not j7 at each clk edge.
* Preset (design review R23): the ring resets to e = 1000 and the shadows to its copy, so the pins read
* Johnson state 3 in reset (j0, j1, j2 high, fb high), two states ahead of the clk edges counted after release:
* E1 (S's edge) moves nothing, E2 moves the ring (state 4), and from then on state n + 2 at edge En: j7 = e3
* falls at E14 (the ring's 7th move) and R takes x3 at E16, so fb = not j7 two clk edges later rises at the 16th
* rising clk edge after release (the pins' 1 -> 2), plus R's clk-to-fb delay, then every 16.
* Each TSPC flop inverts (x = not d at the rising edge). Ring: x0 = e0, x1 = not e1, x2 = not e2,
* x3 = e3; the mirror majority gate (inverting) in front of flop 2 takes x1 directly (its critical
* input) and not e0, not e2 from the pin buffers (glitch-free side inputs), and is the ring's odd
* inversion. Shadow m samples the ring's x(m) directly (the pin buffers would eat its setup time).
* rstb low (asynchronous, through S's reset PMOS and rst_s) sets xt low (ckr low, ckh high), the ring to 1000,
* the shadows to its copy (s0 low, s3 high), R's x = fb high; rst_s holds them until just after
* E1. j7 and fb come from separate stages: j7 = e3 through two inverters (the logic's phase), fb from R two clk
* edges after the ring's move.

* Positive-edge TSPC flip-flop (Yuan-Svensson); reset forces x high.
.subckt tspc_div16_ffh d ck rst rstb x vdd vss wc=2u wa=2u
* stage 1, p-latch: xa = not d while ck is low
XMa1 na d vdd vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ series pair: xa up within ~70 ps at ss_hot
XMa2 xa ck na vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ as XMa1
XMa3 xa d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1    $ single device: small load on d
* stage 2, precharged n-stage: y = not xa while ck is high
XMb2 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ precharge within the low half cycle at ss_hot
XMb3 y xa nc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1     $ evaluate in ~35 ps: ahead of stage 3's race
XMb4 nc ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ clocked foot, as XMb3
* stage 3, n-latch: x = not y while ck is high, held while ck is low; y-device on top so the
* internal node is not pre-discharged (smaller dip on a held-high x at the clock edge)
XMc1 x y vdd vdd sg13_lv_pmos w={wc} l=0.13u ng=1 m=1     $ x rise (~10 fF) in ~50 ps at ss_hot
XMc3 x y nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      $ x fall in ~40 ps
XMc2 nd ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ clocked foot, as XMc3
* reset: y pulled low (fights the precharge only while ck is low, when stage 3 is off anyway),
* x held high
XMr1 y rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ reset only: small, light load on y
XMr2 x rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ reset only: holds x high
.ends tspc_div16_ffh

* The same flip-flop with reset forcing x low: xa pulled low (stage 2 cannot evaluate), y held
* high (stage 3 pull-up off), x pulled low. No reset device sits in series with the signal path.
.subckt tspc_div16_ffl d ck rst rstb x vdd vss wc=2u wa=2u wn=1.5u wb=1.5u
XMa1 na d vdd vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMa2 xa ck na vdd sg13_lv_pmos w={wa} l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMa3 xa d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1    $ as in tspc_div16_ffh
XMb2 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ as in tspc_div16_ffh
XMb3 y xa nc vss sg13_lv_nmos w={wb} l=0.13u ng=1 m=1     $ as in tspc_div16_ffh (wb: R's heavier stage 3)
XMb4 nc ck vss vss sg13_lv_nmos w={wb} l=0.13u ng=1 m=1   $ as in tspc_div16_ffh
XMc1 x y vdd vdd sg13_lv_pmos w={wc} l=0.13u ng=1 m=1     $ as in tspc_div16_ffh
XMc3 x y nd vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1      $ as in tspc_div16_ffh (wn: R's faster fall)
XMc2 nd ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1   $ as in tspc_div16_ffh
XMr1 xa rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1    $ beats stage 1's two-stack pull-up (ratioed, reset only)
XMr2 y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ reset only: holds y high
XMr3 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ reset only: pulls x low
.ends tspc_div16_ffl

* The toggle flop T: tspc_div16_ffl with d tied to its own x (the flop inverts, so x toggles on every
* rising ck edge), sized for the full clk rate. Its loop (ck rise -> y -> x -> xa while ck is low)
* sets the divider's top speed with the converter's; devices scaled by k from the ring's flop.
.subckt tspc_div16_tff ck rst rstb x vdd vss k=2
XMa1 na x vdd vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 m=1    $ series pair: xa up inside the low half cycle
XMa2 xa ck na vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 m=1    $ as XMa1
XMa3 xa x vss vss sg13_lv_nmos w={0.8u*k} l=0.13u ng=1 m=1  $ single device: small load on x
XMb2 y ck vdd vdd sg13_lv_pmos w={2u*k} l=0.13u ng=1 m=1    $ precharge within the low half cycle
XMb3 y xa nc vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1   $ evaluate: stage 2 of the loop
XMb4 nc ck vss vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1 $ clocked foot, as XMb3
XMc1 x y vdd vdd sg13_lv_pmos w={3u*k} l=0.13u ng=1 m=1     $ 1.5x the ring's ratio: x rises in two stages and falls in one; evens xt's duty
XMc3 x y nd vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1    $ x fall
XMc2 nd ck vss vss sg13_lv_nmos w={1.5u*k} l=0.13u ng=1 m=1 $ clocked foot, as XMc3
XMr1 xa rst vss vss sg13_lv_nmos w={1u*k} l=0.13u ng=1 m=1  $ beats stage 1's two-stack pull-up (reset only)
XMr2 y rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1    $ reset only: holds y high
XMr3 x rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1     $ reset only: pulls x low
.ends tspc_div16_tff

* Release synchroniser S: the TSPC flip-flop sampling rstb (d), x = not rstb as it was at the last rising
* ck edge, so x = rst_s: high in reset, falling on the first ck edge that sees rstb high (stage 3 alone:
* y stays precharged). rstb's rise pulls xa low through the single stage-1 NMOS, also while ck is high, so
* the aperture sits at the clk edge. Its one reset device, a PMOS on x gated by d = rstb itself, holds x
* high with the clock stopped; with the clock running x is high in reset anyway (d low: y discharges each
* ck high), so nothing fights, and the PMOS lets go as rstb rises, with no inverter in between.
.subckt tspc_div16_sync d ck x vdd vss
XMa1 na d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1       $ series pair: xa up within the low half cycle (rstb's fall, untimed)
XMa2 xa ck na vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1       $ as XMa1: 1 um of clocked gate
XMa3 xa d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1       $ the aperture: xa falls ~10 ps after rstb's mid-point
XMb2 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1       $ precharge of ~4 fF within the low half cycle
XMb3 y xa nc vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1        $ evaluate (reset held: y low, x high)
XMb4 nc ck vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1   $ clocked foot
XMc1 x y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1      $ x rise (rstb's fall, untimed)
XMc3 x y nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1       $ x fall at E1: one stage into rstb_s's inverter (~4 fF)
XMc2 nd ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1    $ clocked foot, as XMc3
XMr2 x d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1      $ reset with the clock stopped: x high while rstb is low
.ends tspc_div16_sync

* Retiming flop R: a positive-edge TSPC flip-flop whose first stage is the 2:1 mux. sd = xts and sh = xt:
* while xt is low (sd high, sh low) stage 1 is the p-latch xa = not dat while ck is low; while xt is high both
* its pull-up (sh) and pull-down (sd) are cut and xa holds, so the edge in between takes the same value again.
* x = fb: reset forces it high. dat (the ring's x3) reaches gates only: it floats while the ring's clock is low.
.subckt tspc_div16_rtf dat sd sh ck rst rstb x vdd vss
* stage 1: pull-down dat.sd (fb's fall: x3's late two-stage rise, so no clock in series), pull-up ck.dat.sh
XMn1 xa dat n1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1     $ the late input on top; 2 um: xa down ~57 ps after x3's mid-rail at ss_hot
XMn2 n1 sd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1     $ data select (xts), as XMn1
XMp1 xa ck p1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1      $ clocked, next to xa: p1 and p2 are charged when ck falls
XMp2 p1 dat p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1     $ 3 um: x3 carries 5 um of R's gate beside F0's and S3's
XMp5 p2 sh vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1     $ hold select (xt); three in series take xa to mid-rail ~85 ps after ck's fall at ss_hot, inside its low half to ~4.1 GHz
* stage 2, precharged n-stage: y = not xa while ck is high
XMb2 y ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1      $ precharge of y (~9 fF) within ck's low half
XMb3 y xa nc vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1       $ y down ~47 ps after the edge at ss_hot: fb's rise is y's fall then x's rise
XMb4 nc ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1     $ clocked foot, as XMb3
* stage 3, n-latch on fb: x's rise (fb's timed edge) from the PMOS, its fall untimed
XMc1 x y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1       $ fb's rise: the PFD's input buffer (~4 fF) and 8 fF of wire
XMc3 x y nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1      $ 1.5 um: fb falls to ~0.3 V in ck's first high half at ss_hot and the rest in the next;
XMc2 nd ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1   $ wider dips a held-high fb deeper at each clk edge (foot on before y falls): 0.12 V at 1.5 um, 0.24 V at 2 um (a trial), at ss_hot
XMr1 y rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ reset only: y low (stage 3's pull-down off)
XMr2 x rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1  $ reset only: fb held high
.ends tspc_div16_rtf

.subckt tspc_div16 clk clkb rstb j0 j1 j2 j3 j4 j5 j6 j7 fb vdd vss ktff=2
* clkb: the divider's converter drives clk into T, S and R and clkb here. The divider does not
* use clkb; the dummy loads it as T, S and R load clk (T: 2 PMOS of 2u k, 2 NMOS of 1.5u k; S: 2 PMOS of
* 1u, NMOS of 0.75u and 1.5u; R: PMOS of 4u and 2u, NMOS of 2u and 1.5u), so the converter's two sides see
* one load (design review). Gate on clk: 8 + 2 + 6 = 16 um PMOS, 6 + 2.25 + 3.5 = 11.75 um NMOS: 27.75 um in
* all, about 48 fF a side with the wire (the charge drawn over a clk edge at tt, a development run;
* benches/netlist.py's CELL_LOAD_CK carries it into the RF benches).
XDCP vdd clkb vdd vdd sg13_lv_pmos w={2u*ktff} l=0.13u ng=1 m=2 $ dummy: T's 2 clocked PMOS, S/D at vdd
XDCN vss clkb vss vss sg13_lv_nmos w={1.5u*ktff} l=0.13u ng=1 m=2 $ dummy: T's 2 clocked NMOS, S/D at vss
XDSP vdd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2 $ dummy: S's 2 clocked PMOS of 1 um
XDRP vdd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ dummy: R's precharge PMOS
XDRP1 vdd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ dummy: R's stage-1 clocked PMOS
XDSN vss clkb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 $ dummy: S's stage-2 foot
XDRN vss clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ dummy: S's stage-3 foot
XDRN2 vss clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ dummy: R's stage-2 foot
XDRN3 vss clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ dummy: R's stage-3 foot
* --- estimated wire loads (design review R19); a drawn divider drops them
Cw_clk clk vss 5f $ wire: clk from the converter's pin to the toggle flop, S and R beside it (~50 um, M2)
Cw_clkb clkb vss 5f $ wire: clkb to the dummies beside the toggle flop (matched to Cw_clk)
Cw_xt xt vss 1f $ wire: T's output to its own input and the clock buffer (~10 um)
Cw_ckr ckr vss 8f $ wire: ckr along the 4 ring flops (~80 um, M2/M3)
Cw_ckh ckh vss 8f $ wire: ckh along the 4 shadow flops (~80 um, beside ckr)
Cw_fb fb vss 8f $ wire: fb from R to the PFD's fb input (~80 um)
Cw_xs xs vss 0.5f $ wire: S to rstb_s's inverter (abutted)
Cw_rsts rst_s vss 4f $ wire: rst_s to the 10 flops (~50 um), as Cw_rst was
Cw_rstbs rstb_s vss 4f $ wire: rstb_s to the 10 flops
Cw_x0 x0 vss 0.5f $ wire: ring link flop 0 -> flop 1 (abutted flops, ~5 um)
Cw_x1 x1 vss 1f $ wire: ring link flop 1 -> majority gate (~10 um)
Cw_d2 d2 vss 0.5f $ wire: majority gate -> flop 2
Cw_x2 x2 vss 0.5f $ wire: ring link flop 2 -> flop 3
Cw_x3 x3 vss 1f $ wire: flop 3 -> flop 0 (ring closure, ~10 um)
Cw_x0s x0 vss 1f $ wire: ring node x0 also to shadow 0 across the row (~10 um); likewise x2, x3 (x1's is Cw_x1)
Cw_x2s x2 vss 1f $ wire: as Cw_x0s
Cw_x3s x3 vss 1f $ wire: as Cw_x0s
Cw_rstb rstb vss 1f $ wire: rstb from the logic's pin to S (~10 um)
* reset, asserted at once and released on a clk edge: rst_s = S's x (high until just after the first clk
* edge that saw rstb high, E1), through two inverters to the 10 flops: rstb_s drives their reset PMOS and
* rst_s their reset NMOS. Only S's aperture is timed (o_miss). rst_s's fall after E1 and T's own recovery
* (xa up through stage 1's PMOS pair) must fit in the clk period before E2: about 175 ps of the 312.5 at
* ss_hot, so S's output is the reset itself, through two inverters (doc/failures.md).
XS rstb clk xs vdd vss tspc_div16_sync                     $ S: xs = not rstb at the last clk edge = rst_s, before buffering
* No delay ahead of S: S's threshold on a slow ramp follows the MOS corner, so a delay there would widen the
* corner spread of the release's latency (doc/failures.md).
XMn1 rstb_s xs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ rstb_s's rise is timed: ~4 fF on S's x
XMn3 rstb_s xs vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 $ pull-up 3x: 10 reset PMOS, rst_s's inverter and wire (~12 fF) in ~40 ps at ss_hot
XMs1 rst_s rstb_s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ 10 flops' reset NMOS (~16 fF with wire) in ~30 ps at ss_hot
XMs2 rst_s rstb_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ rst_s's rise (reset entry) is not timed
* --- toggle flop at the clk rate: the one full-rate stage, its devices twice the ring flop's (k = 2: more
* margin at ss_hot than k = 1.5 in the div bench)
XT clk rst_s rstb_s xt vdd vss tspc_div16_tff k={ktff}   $ xt low in reset: E2 raises ckr (E1 is S's)
* --- half-rate clocks: ckr = xt (two inverters), ckh = not xt (five inverters, three stages later than
* ckr). xt's high phase is the shorter (T's x rises in two stages, y then x, and falls in one), so ckh's
* low phase, in which a shadow's stage 1 must settle, is short: its delay stages are kept few, since each
* also delays the odd pins, which must move before the next even pin (a clk period after them).
XMb1n xtb xt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1    $ ~3 fF on xt, against T's own ~5 fF; drives ckr's driver
XMb1p xtb xt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1    $ ratio 2
XMb2n ckr xtb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1   $ 4 ring flops' clocks (~60 fF with wire): TSPC needs sharp edges
XMb2p ckr xtb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1   $ ratio 2
XMb3n xtc xtb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ delay stage, light
XMb3p xtc xtb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   $ ratio 2
XMb4n xtd xtc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ delay stage, fanout 3 (the shadows' setup)
XMb4p xtd xtc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1   $ ratio 2
XMb5n xte xtd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1   $ taper to ckh
XMb5p xte xtd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1   $ ratio 2
XMb6n ckh xte vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1   $ 4 shadow flops' clocks, as XMb2n
XMb6p ckh xte vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1   $ ratio 2
* --- ring at half rate: x straight from flop to flop; flop 2 takes the majority gate's output d2
XF0 x3 ckr rst_s rstb_s x0 vdd vss tspc_div16_ffh   $ x0 = e0 = j1: high in reset (the preset e = 1000)
XF1 x0 ckr rst_s rstb_s x1 vdd vss tspc_div16_ffh   $ x1 = not e1
XF2 d2 ckr rst_s rstb_s x2 vdd vss tspc_div16_ffh   $ x2 = not e2; d2 = not MAJ(not e0, x1, not e2): self-correction
XF3 x2 ckr rst_s rstb_s x3 vdd vss tspc_div16_ffl wc=3u wn=3u wb=2u   $ x3 = e3; x3 carries F0, S3, j7's inverter and R's stage 1 (~20 fF): pull-up 3 um, pull-down pair 3 um (x3's fall, fb's rise, must reach ~0 before ckr falls and x3 floats: at 1.5 um it stalled at 0.25 to 0.33 V at ss_hot), stage 2 2 um
* --- R: fb retimed on clk at the ring's own edges, two clk periods after the ring moved (see the header). Its data
* is the ring's node x3 itself, its selects xt (in the pull-up, low about 0.8 clk period before each data edge at
* ss_hot) and xts from one light inverter on xt (in the pull-down). x3 reaches gates only: through a pass gate
* its floating low would share charge with R's input (doc/failures.md).
XRT x3 xts xt clk rst_s rstb_s fb vdd vss tspc_div16_rtf   $ fb high in reset
Cw_x3r x3 vss 2f $ wire: x3 from the ring's end to R beside the toggle flop (~20 um)
XMh1n xts xt vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ ~2.4 um on xt; xts drives R's 2 um data-select NMOS and wire (~5 fF), ~50 ps after xt at ss_hot
XMh1p xts xt vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ ratio 2
* mirror majority gate d2 = not MAJ(x0b, x1, e2b) (= e1 on the legal states, so x2 = not e1)
XMm1 d2 x1 m1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1    $ x1.x0b branch: 2-stack into flop 2's d (~5 fF)
XMm2 m1 x0b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ as XMm1
XMm3 d2 e2b m2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ e2b.(x1 + x0b) branch, as XMm1
XMm4 m2 x1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   $ as XMm1
XMm5 m2 x0b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1  $ as XMm1
XMm6 d2 x1 k1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1    $ dual network, ratio 2
XMm7 k1 x0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1  $ as XMm6
XMm8 d2 e2b k2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ as XMm6
XMm9 k2 x1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   $ as XMm6
XMm10 k2 x0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 $ as XMm6
* ring pins, 5 fF each: j1 = e0 (x0 through two inverters), j3 = e1 and j5 = e2 (one inverter),
* j7 = e3 (x3 through two inverters); e2b = not j5 for the majority gate (fb is R's own output stage)
XMk0n x0b x0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ first inverter light: ~2 fF on the ring node
XMk0p x0b x0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ ratio 2
XMj1n j1 x0b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ 5 fF pin in ~30 ps
XMj1p j1 x0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ ratio 2
XMj3n j3 x1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ as j1
XMj3p j3 x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ as j1
XMj5n j5 x2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1  $ 5 fF pin and e2b's gate
XMj5p j5 x2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  $ as j1
XMe2n e2b j5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ the majority's side input (~4 fF)
XMe2p e2b j5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ ratio 2
XMk3n x3b x3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1   $ first inverter light: ~2 fF on the ring node (j7 only; R takes x3 itself)
XMk3p x3b x3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   $ ratio 2
XMj7n j7 x3b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j1
XMj7p j7 x3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j1
* --- shadows on ckh take the ring's x nodes (no pin buffer in the setup path): s0 = not e0, s1 = e1,
* s2 = e2, s3 = not e3 of the previous half-rate cycle; in reset j2 and j0 are 1, j4 and j6 0. Stage 1's series PMOS
* doubled (wa = 4u): a falling d must pull xa up within ckh's short low phase (the ss_hot limit).
XS0 x0 ckh rst_s rstb_s s0 vdd vss tspc_div16_ffl wa=4u   $ s0 = not j2: low in reset (the copy of e0 = 1)
XS1 x1 ckh rst_s rstb_s s1 vdd vss tspc_div16_ffl wa=4u   $ s1 = j4: low in reset
XS2 x2 ckh rst_s rstb_s s2 vdd vss tspc_div16_ffl wa=4u   $ s2 = j6: low in reset
XS3 x3 ckh rst_s rstb_s s3 vdd vss tspc_div16_ffh wa=4u   $ s3 = j0: high in reset
Cw_s0 s0 vss 0.5f $ wire: shadow 0 -> its pin buffer (abutted)
Cw_s3 s3 vss 0.5f $ wire: shadow 3 -> the j0 inverters
* shadow pins: j2 = not s0 (one inverter), j4 = s1, j6 = s2 and j0 = s3 (two inverters)
XMj2n j2 s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ 5 fF pin in ~25 ps
XMj2p j2 s0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  $ ratio 2
XMk1n s1b s1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ first inverter light: ~2 fF on the flop's x
XMk1p s1b s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ ratio 2
XMj4n j4 s1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j2
XMj4p j4 s1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j2
XMk2n s2b s2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as s1b
XMk2p s2b s2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as s1b
XMj6n j6 s2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j2
XMj6p j6 s2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j2
XMk4n s3b s3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 $ as s1b
XMk4p s3b s3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 $ as s1b
XMj0n j0 s3b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ as j2
XMj0p j0 s3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 $ as j2
.ends tspc_div16
