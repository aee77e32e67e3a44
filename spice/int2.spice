* second integrator with the feedforward sum: Cs2, Cfu, Cf1, Ci2 and OTA2
.subckt int2 VDD VSS INP INN X1P X1N VCM QP QN P1 P1B P1E P1EB P2 P2B RST RSTB VBP VBPC VBNC VBN

* Cs2 = 100 fF samples x1 in phase 1, bottom plate on x1
XCS2P BOTSP TOPSP cap_cmim w=8.11u l=8.11u m=1
XCS2N BOTSN TOPSN cap_cmim w=8.11u l=8.11u m=1
* 12u/24u: both gates are weak near VCM at ss, -40 C, where 4u/8u gave 1.7 to 2.8 ns with 100 fF
XMS2IPN BOTSP P1 X1P VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2IPP BOTSP P1B X1P VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
XMS2INN BOTSN P1 X1N VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2INP BOTSN P1B X1N VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
XMS2RPN BOTSP P2 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2RPP BOTSP P2B VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
XMS2RNN BOTSN P2 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2RNP BOTSN P2B VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
* top plate to VCM on the early phase, to the summing node in phase 2
XMS2VPN TOPSP P1E VCM VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2VPP TOPSP P1EB VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
XMS2VNN TOPSN P1E VCM VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2VNP TOPSN P1EB VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
XMS2SPN TOPSP P2 SUMP VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2SPP TOPSP P2B SUMP VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u
XMS2SNN TOPSN P2 SUMN VSS sg13_lv_nmos w=12u l=0.13u ng=3 m=1 as=3.28p ad=3.28p ps=17.64u pd=17.64u
XMS2SNP TOPSN P2B SUMN VDD sg13_lv_pmos w=24u l=0.13u ng=5 m=1 as=6.24p ad=6.24p ps=31.4u pd=31.4u

* feedforward caps stay on the summing node, their inputs move between the signal and VCM
* the P caps take the N signal: a step on a plate of the summing node drives QP the other way
* Cfu = 100 fF (ku = 1/2), Cf1 = 200 fF (k1 = 1)
XCFUP BOTUP SUMP cap_cmim w=8.11u l=8.11u m=1
XCFUN BOTUN SUMN cap_cmim w=8.11u l=8.11u m=1
XCF1P BOTFP SUMP cap_cmim w=11.49u l=11.49u m=1
XCF1N BOTFN SUMN cap_cmim w=11.49u l=11.49u m=1
XMFUIPN BOTUP P1 INN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFUIPP BOTUP P1B INN VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMFUINN BOTUN P1 INP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFUINP BOTUN P1B INP VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMFURPN BOTUP P2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFURPP BOTUP P2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMFURNN BOTUN P2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFURNP BOTUN P2B VCM VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
* 8u/16u for the 200 fF Cf1
XMF1IPN BOTFP P1 X1N VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMF1IPP BOTFP P1B X1N VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMF1INN BOTFN P1 X1P VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMF1INP BOTFN P1B X1P VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMF1RPN BOTFP P2 VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMF1RPP BOTFP P2B VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMF1RNN BOTFN P2 VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMF1RNP BOTFN P2B VCM VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* integrating capacitors, 200 fF
XCIP QP SUMP cap_cmim w=11.49u l=11.49u m=1
XCIN QN SUMN cap_cmim w=11.49u l=11.49u m=1

* reset across Ci2, held in test mode
XMRSTPN SUMP RST QP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSTPP SUMP RSTB QP VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRSTNN SUMN RST QN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRSTNP SUMN RSTB QN VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SUMP is the inverting input for QP
xota2 VDD VSS SUMN SUMP QP QN VCM P1 P1B P2 P2B VBP VBPC VBNC VBN ota2

* estimated wire loads
XCWSP SUMP VSS cparasitic C=5f
XCWSN SUMN VSS cparasitic C=5f
XCWOP QP VSS cparasitic C=10f
XCWON QN VSS cparasitic C=10f
.ends int2
