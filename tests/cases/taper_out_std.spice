* stand-in extraction of the tapers of adbank_out_std, device lines as Magic writes them
.subckt adbank_out_std A PAD IOVDD IOVSS VDD VSS
X3 pu1__a_4426_21200t0 ul__a_2788_24800t2 IOVSS__label3xt11 IOVSS__label3xt10 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X5 gn__a_6294_21200t0 pd1__a_5708_21200t2 IOVSS__label3xt1 IOVSS__label3xt0 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X8 gn__a_6294_21200t1 pd1 IOVDD__label6xt6 IOVDD__label6xt0 sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X9 pd1__a_5708_21200t1 dl__a_3730_21200t1 IOVDD__label6xt7 IOVDD__label6xt0 sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X32 IOVSS__label3xt9 pu1__a_4426_21200t2 gp__a_5012_21200t1 IOVSS__label3xt8 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X33 gp pu1__a_4426_21200t1 IOVDD__label6xt3 IOVDD__label6xt0 sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.4u pre_layout=0
Cw0 gn__a_6294_21200t1 IOVSS 1.5e-15
.ends adbank_out_std
