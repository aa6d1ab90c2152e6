* ==============================================================================
* cdac_side.spice                 one side of the sampling CDAC
* ==============================================================================

.subckt cdac_side top vin vref vcm vdd vss smp
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0

* boosted gate
xboot vin vg smp vdd vss bootstrap

* array
xarray top bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 cdac_array

* ------------------------------------------------------------------ switches
* The copies of bp_switch grow with the bit, so that each copy drives about
* 16 units and every bit settles with about the same time constant. ngspice
* scales the PSP devices of the subcircuit, charge included, by m.

* C10, 240 units: 15 copies of 16
xsw10 bot10 vin vg vref vcm vdd vss smp up10 dn10 mid10 bp_switch m=15

* C9, 128 units: 8 copies of 16
xsw9  bot9  vin vg vref vcm vdd vss smp up9  dn9  mid9  bp_switch m=8

* C8, 64 units: 4 copies of 16
xsw8  bot8  vin vg vref vcm vdd vss smp up8  dn8  mid8  bp_switch m=4

* C7, 36 units: 2 copies of 18
xsw7  bot7  vin vg vref vcm vdd vss smp up7  dn7  mid7  bp_switch m=2

* C6 to C0, 20 units and fewer: one copy each
xsw6  bot6  vin vg vref vcm vdd vss smp up6  dn6  mid6  bp_switch
xsw5  bot5  vin vg vref vcm vdd vss smp up5  dn5  mid5  bp_switch
xsw4  bot4  vin vg vref vcm vdd vss smp up4  dn4  mid4  bp_switch
xsw3  bot3  vin vg vref vcm vdd vss smp up3  dn3  mid3  bp_switch
xsw2  bot2  vin vg vref vcm vdd vss smp up2  dn2  mid2  bp_switch
xsw1  bot1  vin vg vref vcm vdd vss smp up1  dn1  mid1  bp_switch
xsw0  bot0  vin vg vref vcm vdd vss smp up0  dn0  mid0  bp_switch

.ends cdac_side
