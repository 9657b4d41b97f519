.subckt enkir_input_pair cx ii cinr iir vbp vbcp vbcn vdd vss
* the main and the replica input stages, drawn as one matched pair: the replica's ib against
* the main one's sets the pin's dc current. cx and cinr also drive their loops' follower gates

* ib sources, ten bias units of 10 uA each
xmb sb vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=10
xmbr sbr vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=10
xmc cx vbcp sb vdd sg13_hv_pmos w=40u l=0.5u ng=10
xmcr cinr vbcp sbr vdd sg13_hv_pmos w=40u l=0.5u ng=10

* m1's cascodes, the size of the output branches' inner cascodes on the same vbcn:
* m1 and m4 then sit at the same vds when k = 1, and dibl leaves the balance alone
xcas cx vbcn ii vss sg13_hv_nmos w=100u l=0.5u ng=10
xcasr cinr vbcn iir vss sg13_hv_nmos w=100u l=0.5u ng=10

* the cap sets each loop's dominant pole, 1.25 pF; 290 ohm in series puts a zero near
* 440 mhz, for the phase that m1's cascode and the followers take at code 0. the resistor
* sits on the vss side: between the node and the cap, it left a first operating point at fast
* with a singular matrix
xcc cx cz cap_cmim w=28.9u l=28.9u
xrz cz vss vss rppd w=2u l=2u b=0
xccr cinr czr cap_cmim w=28.9u l=28.9u
xrzr czr vss vss rppd w=2u l=2u b=0
.ends enkir_input_pair
