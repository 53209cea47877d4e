* kit diode workarounds
* The kit's 5 V diodes carry a series resistance of 0.6 to 1 nohm, whose
* 1e9 S internal node turns pA and nA node currents into rounding noise and
* stalls the time step where a lump sits in series. We set it to zero, which
* removes the internal node and changes no voltage we can resolve.
*
* ngspice builds the sidewall depletion charge above fcs*php from the bottom
* junction's constant, so the charge of pw2nd_05v5 (php = 0.2, mjsw = 0.0009)
* jumps by about 0.32 V times its sidewall capacitance at 0.1 V forward, and
* the time step collapses there. With mjsw that small the sidewall capacitance
* is flat, so we raise php to 10 V, which keeps the capacitance within 1% from
* -12 V to +1 V and puts the broken branch out of reach.
*
* An extracted block renumbers its devices, and a diode left out of the
* changes would run silently with the kit's values, so no instance path is
* typed here. benches/kit_diodes.py takes every kit 5 V diode from ngspice's
* own expanded listing and writes the altermod lines, and then compares the
* values that ngspice reports in effect with the diodes of its inventory. The
* run stops unless the two counts agree. Include this after the circuit and
* before the first analysis.
.control
listing e > kit_diodes.listing
inventory > kit_diodes.inventory
shell python3 $ROOT/benches/kit_diodes.py changes kit_diodes.listing kit_diodes.changes
source kit_diodes.changes

let kit_diodes_checked = 0
shell python3 $ROOT/benches/kit_diodes.py check kit_diodes.listing kit_diodes.inventory kit_diodes.values kit_diodes.check
source kit_diodes.check
if kit_diodes_checked = 0
  echo "Error: the kit diode changes were not confirmed"
  quit 1
end
.endc
