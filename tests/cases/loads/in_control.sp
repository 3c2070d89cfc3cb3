* a ring deck whose loads are named only in a comment and in its control section
xdut vdd 0 en vc vref ibias outp outn ring_vco
* cloadp outp 0 100f
.control
echo cloadn outn 0 100f
.endc
.end
