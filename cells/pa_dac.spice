* Postamplifier offset DAC, 8-bit binary current steering into the stage-1 loads

.subckt pa_dac d0 d1 d2 d3 d4 d5 d6 d7 outp outn ib vdd vss

* reference, cascoded so it sees the same drain voltage as the bit sources
xref refd ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit source, 1.72 uA each
xrefcas ib casg refd vss sg13_lv_nmos w=1u l=0.5u ng=1 m=29 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit cascode

* cascode gate and PMOS bias
xbiassrc biasd ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units
xbiascas pg casg biasd vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units
xpdiode pg pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, at the density of the PMOS sources
xpcas casg pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feeds the cascode-gate diode
xcasdiode casg casg vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and long, leaves 0.3 V across the unit sources

* start-up
* casg and pg close a positive loop through xbiascas and xpcas, which also holds with no current.
* Without this trickle the DAC sat in that dead state for 2.6 us after power-up at ss_cold.
xstart casg vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.3 to 0.9 uA into the cascode-gate diode, raises casg by about 12 mV

* fixed PMOS sources
* They return the steered current to both loads and add the offset that puts code 40 near
* zero threshold, so the stage-1 common mode does not move with the code.
xsrcp outp pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 40 units at 0.3 V across it
xsrcn outn pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=52 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 215 units at 0.3 V across it

* bit 0
xsrc0 src0 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit
xcas0 cas0 casg src0 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit cascode
xswp0 outp d0 cas0 vss sg13_lv_nmos w=0.15u l=1.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, so the small bits see the cascode voltage of the large ones
xswn0 outn dn0 cas0 vss sg13_lv_nmos w=0.15u l=1.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xswp0
xinvp0 dn0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn0 dn0 d0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 1
xsrc1 src1 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 units
xcas1 cas1 casg src1 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 unit cascodes
xswp1 outp d1 cas1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, as xswp0
xswn1 outn dn1 cas1 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xswp1
xinvp1 dn1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn1 dn1 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 2
xsrc2 src2 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 units
xcas2 cas2 casg src2 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 unit cascodes
xswp2 outp d2 cas2 vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, as xswp0
xswn2 outn dn2 cas2 vss sg13_lv_nmos w=0.15u l=0.26u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches xswp2
xinvp2 dn2 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn2 dn2 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 3
xsrc3 src3 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 units
xcas3 cas3 casg src3 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 unit cascodes
xswp3 outp d3 cas3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 16 uA at the density of the large bits
xswn3 outn dn3 cas3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xswp3
xinvp3 dn3 d3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn3 dn3 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 4
xsrc4 src4 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 units
xcas4 cas4 casg src4 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 unit cascodes
xswp4 outp d4 cas4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sized with xswp7 so every cascode sits near 0.4 V
xswn4 outn dn4 cas4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xswp4
xinvp4 dn4 d4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn4 dn4 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 5
xsrc5 src5 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 units
xcas5 cas5 casg src5 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 32 unit cascodes
xswp5 outp d5 cas5 vss sg13_lv_nmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ sized with xswp7 so every cascode sits near 0.4 V
xswn5 outn dn5 cas5 vss sg13_lv_nmos w=1.05u l=0.13u ng=1 as=0.357p ad=0.357p ps=2.78u pd=2.78u $ matches xswp5
xinvp5 dn5 d5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn5 dn5 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 6
xsrc6 src6 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 units
xcas6 cas6 casg src6 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 unit cascodes
xswp6 outp d6 cas6 vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ sized with xswp7 so every cascode sits near 0.4 V
xswn6 outn dn6 cas6 vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ matches xswp6
xinvp6 dn6 d6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn6 dn6 d6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

* bit 7
xsrc7 src7 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 128 units
xcas7 cas7 casg src7 vss sg13_lv_nmos w=1u l=0.5u ng=1 m=128 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 128 unit cascodes
xswp7 outp d7 cas7 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 3.5 um at 256 uA, not 4 um, because narrow switches run at a higher VT
xswn7 outn dn7 cas7 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ matches xswp7
xinvp7 dn7 d7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static code
xinvn7 dn7 d7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static code

.ends pa_dac
