* rppd test layout (tests/cases/pex/rppd_layout.py): two rppd, one nmos, a substrate tie.
* R2 is the PCell w=1u l=10u b=1 ps=0.18u: the kit's deck measures a bent rppd as
* l = stripe length + w = 11u and compares ps, so its LVS line says l=11u ps=0.18u.
.subckt rtest r1a r1b r2a r2b d g s vss
RR1 r1a r1b vss rppd w=1u l=10u b=0 m=1
RR2 r2a r2b vss rppd w=1u l=11u ps=0.18u b=1 m=1
MM1 d g s vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
