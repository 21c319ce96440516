* nagrin_channel
.subckt nagrin_channel in cal out baseline iref vdd vss vssq

* core with every loop closed
xcore in cal out baseline iref vdd vss vssq pre pre rep rep int1 int1 int2 int2 out basebuf basebuf corr corr nagrin_core
.ends nagrin_channel
