* cross-coupled latch of the split comparator
.subckt latch ln lp xp xn vdd vss
XMLNP ln lp xp vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLNN lp ln xn vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLPP ln lp vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMLPN lp ln vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends latch
