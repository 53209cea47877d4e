* kit diode workarounds
* The kit's 5 V diodes carry a series resistance of about 1e-12 ohm, whose
* 1e11 S internal node turns pA and nA node currents into rounding noise and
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
* altermod applies only the first parameter it is given, so each change has
* its own line. Every deck names its instances of primary_diodes and
* secondary_guard in $diode_blocks before this, and runs its analysis after.
.control
set up_model = .xup:pdiode
set down_model = .xdn:ndiode
foreach block $diode_blocks
  altermod $block$up_model rs=0
  altermod $block$down_model rs=0
  altermod $block$down_model php=10
end
.endc
