* tones.sp    two tones at the port, loop off and on
* The loop-off node carries 0.3 V at 1015 MHz, the loop-on node 0.1 V,
* so the rejection is 9.54 dB.
voff  off  0  sin(0 0.3 1015meg 0 0 0)
von   on   0  sin(0 0.1 1015meg 0 0 0)
vtone tone 0  sin(0 0.05 915meg 0 0 30)
eoff  offt 0  vol='v(off) + v(tone)'
eon   ont  0  vol='v(tone) + v(on)'
.control
set num_threads=1
tran 5p 220n 0 20p
write tones.raw v(offt) v(ont) v(tone)
.endc
.end
