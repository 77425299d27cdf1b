* ============================================================================
* coil_pi.sp  differential tank coil, pi model
* ============================================================================
*
* The shunt capacitors return to node 0, which every bench ties to vss.
*
* 1.2 nH across the coil keeps the tank at about 4.7 pF a side at 3 GHz, so
* the bank and the varactors stay a large share of it, and gives about
* 230 ohm of differential parallel resistance at Q = 10.
* The series resistance is 2 pi f L / Q at 3 GHz, split over the two halves.

.subckt coil_pi tank_p tank_n ct
.param lhalf = 0.6n
.param rhalf = '2*3.14159265*3e9*2*lhalf/10/2'
.param csub  = 40f

* halves to the centre tap
lp  tank_p  mid_p  {lhalf}
rp  mid_p   ct     {rhalf}
ln  tank_n  mid_n  {lhalf}
rn  mid_n   ct     {rhalf}

* substrate
cp  tank_p  0      {csub}
cn  tank_n  0      {csub}
.ends coil_pi
