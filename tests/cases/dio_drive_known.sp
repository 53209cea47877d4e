* stand-in pad on 1.8 V: 0.2 V low with DS low, 0.3 V low with DS high, then
* 1.6 V and 1.5 V high, with spikes outside the four windows
vsupply vdd 0 1.8
vpad pad 0 pwl(0 0 25n 0 26n 1.0 27n 0.2 40n 0.2 41n 1.2 65n 1.2 66n 0.3 80n 0.3 81n 0.9
+ 105n 0.9 106n 1.6 120n 1.6 121n 0.5 145n 0.5 146n 1.5 160n 1.5)
