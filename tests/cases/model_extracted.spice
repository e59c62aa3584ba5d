* rx_integrator, extracted by Magic
.subckt rx_integrator VDD VSS INP INN OUTP OUTN PRE_N INT FAST SLOW VBN VCAS INT_N
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.2n ps=1m w=2u l=2u
X3 pp INN taili VSS sg13_lv_nmos ad=1.7p pd=10.68u
+ as=1.7p ps=10.68u w=5u l=1u
X44 taili INP pn VSS sg13_lv_nmos w=5u l=1u
X12 pn VCAS dn VSS sg13_lv_nmos w=0.65u l=2.5u
X15 dp VCAS pp VSS sg13_lv_nmos w=0.65u l=2.5u
X29 pp vcasf dp VSS sg13_lv_nmos w=0.65u l=2.5u
X17 tailx pn pp VSS sg13_lv_nmos w=2.5u l=1u
X36 pp pn tailxf VSS sg13_lv_nmos w=2.5u l=1u
X34 pn pp tailx VSS sg13_lv_nmos w=2.5u l=1u
X16 VSS VBN taili VSS sg13_lv_nmos w=2u l=2u
X7 VSS vbnf taili VSS sg13_lv_nmos w=2u l=2u
X35 tailx VBN VSS VSS sg13_lv_nmos w=2u l=2u
X2 tailxf vbnf VSS VSS sg13_lv_nmos w=2u l=2u
X61 vbnf FAST VBN VSS sg13_lv_nmos w=0.5u l=0.13u
X9 VDD INT dp VDD sg13_lv_pmos w=1u l=0.13u
X19 OUTN VSS cap_cmim l=10u w=10u
Cw11 INN INP 1.29011e-15
.ends
