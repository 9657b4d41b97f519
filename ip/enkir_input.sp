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

* the cap sets the loop's dominant pole at cin, 1.25 pF for 48 deg at fast, code 0,
* with m1's cascode in the loop
xcc cin vss cap_cmim w=28.9u l=28.9u

* wire load
cwc cin vss 30f
cwg g vss 20f
cwi ii vss 10f
.ends enkir_input
