* vco_ind
.subckt vco_ind a b
* Q of 10 at 2.4 GHz and 27 C: 2*pi*2.4G*1.6n/10 = 2.41 ohm
* The loss follows the spiral's metal. tc1 and tc2 are the kit's generic metal 5 resistor
* (tc1rm5 and tc2rm5 in the SKY130 ngspice resistor and capacitor models), taken about 27 C
* here, which leaves Q near 8.0 at 100 C.
Lind a mid 1.6n
Rs mid b 2.41 tc1=3.5e-3 tc2=-7.5e-7
.ends vco_ind
