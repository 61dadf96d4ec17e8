* TIA with its quarter-scale replica and the replica low-pass

.subckt tia in out ref ib vdd vss

* bias reference and mirrors
XMREF ib ib vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA from the bias block, 6 uA/um
XMPREF pbias ib vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ feeds the PMOS mirror
XMPDIODE pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ PMOS side of the mirror

* cascode gate, tracks the cascode VGS
XMPCAS vcas pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA
XMDCAS vcas vcas cas_src vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same current density as MCAS
XRCAS cas_src vss vss rppd w=1u l=22.81u b=0 $ 0.3 V, the VDS left for MIN

* shift-current gate line, kept apart from ib so the tap swing stays off the tail
XMPSINK vsink pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA
XMDSINK vsink vsink vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 0.25 V overdrive, matches MSINK

* common-gate bias, follows vdd
XMCGBIAS vcg ib vss vss sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 50 uA
XRCG vdd vcg vss rppd w=1u l=24.35u b=0 $ 0.32 V below vdd, sets the drop across R1 and so the MIN current

* main amplifier
XMIN casc in vss vss sg13_lv_nmos w=240u l=0.13u ng=60 as=46.8p ad=45.6p ps=271.4u pd=262.8u $ 1.7 mA at 7 uA/um, wide for noise, adds 0.26 pF at the input
XMCAS stage1 vcas casc vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u $ cascode, keeps the Miller capacitance of MIN off the input
XR1 vdd stage1 vss rppd w=8u l=8.35u b=0 $ first-stage gain near 5
XMCD vdd stage1 tail vss sg13_lv_nmos w=256u l=0.13u ng=64 as=49.84p ad=48.64p ps=288.92u pd=280.32u $ wide for a low VGS, so the tail keeps 0.15 V at ss_cold
XMCG out vcg tail vss sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u $ half of MCD, keeps the output capacitance down
XMTAIL tail ib vss vss sg13_lv_nmos w=400u l=0.26u ng=100 as=77.2p ad=76p ps=446.6u pd=438u $ 2.2 mA
XR2 vdd out vss rppd w=8u l=16.96u b=0 $ second-stage load, 1 mA through MCG

* feedback resistor with level shift
XMSRC out pbias vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u $ 0.6 mA, supplies the shift current so R2 carries only MCG
XRSHIFT out tap vss rppd w=4u l=5.27u b=0 $ upper 360 Ohm of the feedback resistor, drops 0.2 V
XMSHIFT out out tap vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ diode-connected level shifter, carries only nA at a 0.2 V shift and bounds it near one VGS
XMSINK tap vsink vss vss sg13_lv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u $ 0.55 mA shift current, long for a low gm
XRF tap in vss rppd w=4u l=8.65u b=0 $ lower 580 Ohm, 940 Ohm in all
XCF in out cap_cmim w=8.8u l=8.8u $ phantom zero, 118 fF across the whole feedback resistor

* replica, a quarter of the main amplifier
XMIN_R casc_r in_r vss vss sg13_lv_nmos w=60u l=0.13u ng=15 as=12p ad=12p ps=70u pd=70u $ quarter of MIN
XMCAS_R stage1_r vcas casc_r vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ quarter of MCAS
XR1_R vdd stage1_r vss rppd w=2u l=8.35u b=0 $ four times R1
XMCD_R vdd stage1_r tail_r vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ quarter of MCD
XMCG_R out_r vcg tail_r vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ quarter of MCG
XMTAIL_R tail_r ib vss vss sg13_lv_nmos w=100u l=0.26u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u $ quarter of MTAIL
XR2_R vdd out_r vss rppd w=2u l=16.96u b=0 $ four times R2
XMSRC_R out_r pbias vdd vdd sg13_lv_pmos w=24u l=0.26u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ quarter of MSRC
XRSHIFT_R out_r tap_r vss rppd w=1u l=5.27u b=0 $ four times RSHIFT
XMSHIFT_R out_r out_r tap_r vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ quarter of MSHIFT
XMSINK_R tap_r vsink vss vss sg13_lv_nmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ quarter of MSINK
XRF_R tap_r in_r vss rppd w=1u l=8.65u b=0 $ four times RF
XCF_R in_r out_r cap_cmim w=4.4u l=4.4u $ quarter of CF
XCIN_R in_r vss cap_cmim w=12u l=12u $ a quarter of the photodiode and pad, so the replica loop is damped like the main one

* replica low-pass, 10 MHz
XRLP out_r ref vss rppd w=1u l=30.5u b=0 $ 8 kOhm
XCLP_A ref vdd cap_cmim w=17.1u l=17.1u $ 0.44 pF to vdd, so above the corner ref carries the 22 % of a vdd ripple that out carries from 10 to 100 MHz
XCLP_B ref vss cap_cmim w=32.25u l=32.25u $ 1.56 pF, the rest of the 2 pF that sets 12 MHz at the fast corner

* bias decoupling
* Every bias line carries a gate-oxide decap. Drain swing couples into the lines through Cgd
* and, without the decaps, bends the response by up to 2 dB between 50 and 500 MHz.
XMDEC_IB vss ib vss vss sg13_lv_nmos w=200u l=3u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 6.5 pF
XMDEC_CAS vss vcas vss vss sg13_lv_nmos w=100u l=3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 3.4 pF
XMDEC_CG vss vcg vss vss sg13_lv_nmos w=100u l=3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 3.4 pF
XMDEC_PB vdd pbias vdd vdd sg13_lv_pmos w=100u l=3u ng=10 as=22p ad=19p ps=124.4u pd=103.8u $ 3.4 pF
XMDEC_SINK vss vsink vss vss sg13_lv_nmos w=30u l=3u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u $ 1 pF

.ends tia
