.subckt summer_tap inp inn outp outn tap4 tap3 tap2 tap1 tap0 is0 is1 is2 ib_sum ib_tap0 ib_tap1 ib_tap2 vdd vss

* SUMMER
xsum inp inn outp outn ib_sum vdd vss summer

* TAP DACS
* One DAC a slicer of the other half, whose tap switches take is0 to is2.
xdac0 tap4 tap3 tap2 tap1 tap0 is0 icomp0 ib_tap0 vdd vss tap_dac
xdac1 tap4 tap3 tap2 tap1 tap0 is1 icomp1 ib_tap1 vdd vss tap_dac
xdac2 tap4 tap3 tap2 tap1 tap0 is2 icomp2 ib_tap2 vdd vss tap_dac

* COMPENSATION SWITCHES
* The unused share of each tap DAC lands on both loads, so the output common mode does not move with the code.
xcomp0 vdd vdd outp outn icomp0 vss tap_switch
xcomp1 vdd vdd outp outn icomp1 vss tap_switch
xcomp2 vdd vdd outp outn icomp2 vss tap_switch
.ends summer_tap
