passives block: Cdc and Rser of the leerx loop branch
* -----------------------------------------------------------------------------
* passives.sp    Cdc and Rser two-ports from the kit devices
* -----------------------------------------------------------------------------

* The devices are placed as in leerx_open, each alone between two driven
* nodes, with rser_mult at 1.

xcdc   c1 c2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24
xrser  r1 r2 0 sky130_fd_pr__res_high_po w=20 l=1 m=1

vc1    c1      0       dc 0 ac 1
vc2    c2      0       dc 0 ac 0
vr1    r1      0       dc 0 ac 1
vr2    r2      0       dc 0 ac 0

.control
set num_threads=1
save i(vc1) i(vc2) i(vr1) i(vr2)

* near end driven, then far end
ac lin 5 815meg 1215meg
write passives_near.raw i(vc1) i(vc2) i(vr1) i(vr2)
alter vc1 acmag = 0
alter vr1 acmag = 0
alter vc2 acmag = 1
alter vr2 acmag = 1
ac lin 5 815meg 1215meg
write passives_far.raw i(vc1) i(vc2) i(vr1) i(vr2)
.endc
.end
