* trim pins at code 16, each through a 1 kOhm driver

Vtrim4 t4_src 0 {vdd}
Vtrim3 t3_src 0 0
Vtrim2 t2_src 0 0
Vtrim1 t1_src 0 0
Vtrim0 t0_src 0 0
Rtrim4 t4_src t4 1k
Rtrim3 t3_src t3 1k
Rtrim2 t2_src t2 1k
Rtrim1 t1_src t1 1k
Rtrim0 t0_src t0 1k

* device and its 5 pF load
Xdut vdd 0 en fast t4 t3 t2 t1 t0 vref hawref
Cload vref 0 5p

.include cells/hawref.spice

* enabled state, so that the operating point is the intended one and a
* core stuck below it shows as an error
.nodeset v(xdut.vg)={vdd-0.51} v(xdut.va)=0.63 v(xdut.vb)=0.64 v(xdut.tap)=0.63 v(xdut.vc)=0.55 v(vref)=0.6
+ v(xdut.xstart.x)=0.01 v(xdut.nbias)=0.15 v(xdut.ncas)=0.4 v(xdut.xamp.fl)={vdd-0.31} v(xdut.xamp.fr)={vdd-0.31}
+ v(xdut.xamp.nl)={vdd-0.67} v(xdut.xamp.tail)=0.43 v(xdut.xstart.wakeb)={vdd} v(xdut.wake)=0 v(xdut.xstart.y)=0 v(xdut.xstart.p)=0 v(xdut.xstart.enb)=0
