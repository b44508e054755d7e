* inverter with MP one grid step (5 nm) shorter than drawn
.subckt inv a y vdd vss
MMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MMP y a vdd vdd sg13_lv_pmos w=2u l=0.125u ng=2 m=1
.ends
