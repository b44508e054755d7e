* rppd test layout with R2 given one bend more than drawn
.subckt rtest r1a r1b r2a r2b d g s vss
RR1 r1a r1b vss rppd w=1u l=10u b=0 m=1
RR2 r2a r2b vss rppd w=1u l=11u ps=0.18u b=2 m=1
MM1 d g s vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
