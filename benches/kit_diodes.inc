* kit diode series resistance
* The kit's 5 V diodes carry a series resistance of about 1e-12 ohm, whose
* 1e11 S internal node turns pA and nA node currents into rounding noise and
* stalls the time step where a lump sits in series. We set it to zero, which
* removes the internal node and changes no voltage we can resolve. Every
* bench names its cell instances in $duts before this.
.control
set primary_up = .xprimary.xup:pdiode
set primary_dn = .xprimary.xdn:ndiode
set guard_up = .xguard.xup:pdiode
set guard_dn = .xguard.xdn:ndiode
foreach dut $duts
  altermod $dut$primary_up rs=0
  altermod $dut$primary_dn rs=0
  altermod $dut$guard_up rs=0
  altermod $dut$guard_dn rs=0
end
.endc
