.subckt enkir_input cin ii g vbp vbcp vbcn vdd vss
* ib source, ten bias units of 10 uA
xmb sb vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=10
xmc cin vbcp sb vdd sg13_hv_pmos w=40u l=0.5u ng=10

* m1's cascode, the size of the output branches' inner cascodes on the same vbcn:
* m1 and m4 then sit at the same vds when k = 1, and dibl leaves the balance alone
xcas cin vbcn ii vss sg13_hv_nmos w=100u l=0.5u ng=10

* local feedback: cin drives the follower gates, so m1 takes ib + i
* wire load: metal from cin to the follower gates
rfb cin g 5

* the cap sets the loop's dominant pole at cin, 1.25 pF; 290 ohm in series puts a zero near
* 440 mhz, for the phase that m1's cascode and the followers take at code 0. the resistor
* sits on the vss side: between cin and the cap, it left a first operating point at fast
* with a singular matrix
xcc cin cz cap_cmim w=28.9u l=28.9u
xrz cz vss vss rppd w=2u l=2u b=0

* wire load
cwc cin vss 30f
cwg g vss 20f
cwi ii vss 10f
cwz cz vss 5f
.ends enkir_input
