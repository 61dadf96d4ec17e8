* StrongARM slicer, NAND SR latch, 6-bit trim (code 32 = zero offset)
.subckt slicer inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss

* clocked tail
* 16u: fast common-mode fall at ss, wider gains only a few ps
Xtail tail clk vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* input pair
* 6u: about 6 mV sigma for the pair, fingers share the drain
Xinp drainp inp tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xinn drainn inn tail vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* cross-coupled inverters
* 3u: sets the regeneration time constant, about 50 ps at ss
Xlatchnp outn outp drainp vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xlatchnn outp outn drainn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* 2u: restores the high side, mismatch here counts about 0.1x
Xlatchpp outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xlatchpn outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* precharge
* 2u: outputs back to vdd well inside the 500 ps low phase
Xprechargep outp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
Xprechargen outn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 1u: at 0.5u the drains keep a residue of the last decision (0.4 mV of hysteresis)
Xprechargedp drainp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xprechargedn drainn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* kickback neutralization
* Each input also sees the opposite drain through about the gate-drain capacitance of its
* own side (5 fF, 1.8u square), so a drain swing reaches the inputs as common mode. This halves
* the differential kick through 1 kOhm and costs a few ps.
Xneutralp inp drainn cap_cmim w=1.8u l=1.8u
Xneutraln inn drainp cap_cmim w=1.8u l=1.8u

* Trim adds width to one side of the input pair. The drains move about 15 mV per fF of
* imbalance, so a 0.65 mV step there would need 0.04 fF capacitors. Units beside the pair
* scale with the pair current instead, and their switches sit on the tail side, so both drains
* see the same junctions at every code. Code 32 leaves every unit off. t0 to t4 add width on
* the inn side (threshold up) and t5 low adds 32 steps on the inp side (threshold down).

* trim units on the inn side, switched by t0 to t4
* t0: half the minimum width, made by length
Xunitn0 drainn inn trimn0 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xswitchn0 trimn0 t0 tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* t1: 0.15u
Xunitn1 drainn inn trimn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xswitchn1 trimn1 t1 tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* t2 to t5: 0.3u, 0.6u, 1.2u, 2.4u
Xunitn2 drainn inn trimn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xswitchn2 trimn2 t2 tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunitn3 drainn inn trimn3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xswitchn3 trimn3 t3 tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xunitn4 drainn inn trimn4 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
Xswitchn4 trimn4 t4 tail vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
Xunitn5 drainn inn trimn5 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
Xswitchn5 trimn5 vss tail vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u

* mirror units on the inp side, only the largest one is switched (by t5b)
Xunitp0 drainp inp trimp0 vss sg13_lv_nmos w=0.15u l=0.24u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xswitchp0 trimp0 vss tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xunitp1 drainp inp trimp1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xswitchp1 trimp1 vss tail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xunitp2 drainp inp trimp2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xswitchp2 trimp2 vss tail vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xunitp3 drainp inp trimp3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xswitchp3 trimp3 vss tail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xunitp4 drainp inp trimp4 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
Xswitchp4 trimp4 vss tail vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
Xunitp5 drainp inp trimp5 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
Xswitchp5 trimp5 t5b tail vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
* t5 inverter
* 3u nmos holds t5b low against the tail swing coupled through the 2.56u switch (0.3 mV of offset with 0.15u)
Xt5bp t5b t5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xt5bn t5b t5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* isolation inverters
* small load on the StrongARM outputs, so the latch state cannot steer the decision; pmos-heavy to switch early
Xsetp set outn vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xsetn set outn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xresetp reset outp vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xresetn reset outp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* nmos-heavy, drives the nand inputs
Xsetbp setb set vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xsetbn setb set vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xresetbp resetb reset vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xresetbn resetb reset vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* SR latch, q = nand(setb, qb)
* q drives the flop D pin and about 10 fF of wire
Xqset q setb vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xqhold q qb vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xqstacktop q qb qstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xqstackbottom qstack setb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* qb = nand(resetb, q)
* qb only feeds back into the q gate
Xqbset qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqbhold qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xqbstacktop qb q qbstack vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqbstackbottom qbstack resetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs straight from the isolation inverters
* 1.5u: clears q one stage ahead of the nand path; the 0.7u hold pmos gives way
Xqclear q reset vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xqbclear qb set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends slicer
