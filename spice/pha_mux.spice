.subckt pha_mux vdd vss inh inl sel selb aout

* high-gain path, on while sel is low
XMNH inh selb aout vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=6p as=6p pd=41.2u ps=41.2u ; 280 ohm worst with xmph at 3.0 v, -40 c
XMPH inh sel aout vdd sg13_hv_pmos w=40u l=0.4u ng=4 ad=12p as=12p pd=82.4u ps=82.4u ; twice xmnh for mobility

* low-gain path, on while sel is high
XMNL inl sel aout vss sg13_hv_nmos w=20u l=0.45u ng=2 ad=6p as=6p pd=41.2u ps=41.2u
XMPL inl selb aout vdd sg13_hv_pmos w=40u l=0.4u ng=4 ad=12p as=12p pd=82.4u ps=82.4u
.ends pha_mux
