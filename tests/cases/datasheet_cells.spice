* extracted devices of a stand-in core
X1700 base LF_B VSS rppd l=1.97u w=2u b=0
X1748 base xgain_st VSS rppd l=0.5u w=2u b=0
X2 VDD iref x VDD sg13_lv_pmos w=15120u l=1u ng=756
X9 a b VSS cap_cmim_unknown l=1u w=1u
X217 COLL RFOUT cap_cmim l=50u w=50u
X1280 net_366_74_2_73 xbias_qb VSS rppd l=4u w=1u b=0
X4 VDD VSS cap_cmim l=60u w=60u
