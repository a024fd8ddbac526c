.subckt schematics_junctions A B VDD VSS
XMEVEN A B VDD VDD sg13_lv_pmos w=360u l=1u ng=18 m=1 as=74.4p ad=68.4p ps=407.44u pd=366.84u
XMWIDE A B VDD VDD sg13_lv_pmos w=720u l=1u ng=36 m=1 as=142.8p ad=136.8p ps=774.28u pd=733.68u
XMROW A B VDD VDD sg13_lv_pmos w=15120u l=1u ng=756 m=1 as=2.8788n ad=2.8728n ps=15.448m pd=15.407m
XMONE A B VSS VSS sg13_lv_nmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMODD A B VSS VSS sg13_lv_nmos w=6u l=1u ng=3 m=1 as=1.44e-12 ad=1.44e-12 ps=9.44e-06 pd=9.44e-06
XMSWAPPED A B VDD VDD sg13_lv_pmos w=15120u l=1u ng=756 m=1 as=2.8728n ad=2.8788n ps=15.407m pd=15.448m
XMDOUBLE A B VDD VDD sg13_lv_pmos w=720u l=1u ng=36 m=1 as=285.6p ad=136.8p ps=774.28u pd=733.68u
.ends
