* ============================================================================
* cable.inc  probe cable as a line of 1000 sections
* ============================================================================
* Each section is a series impedance and a shunt C, so 1000 sections of a line
* of delay td cut off at 1000 / (pi td), 14 GHz for 22.5 ns, and keep the
* line's delay within 1% up to about 3 GHz. The shield is the ground return.

* ---------------------------------------------------------------- lossy, with skin effect
* The series resistance is rs at DC and rises as rs * sqrt(1 + f / 17 MHz),
* the skin effect of a conductor 64 um across, by three R || L cells with
* corners at 30 MHz, 300 MHz and 3 GHz (within 15% from 1 MHz to 6 GHz).
* Their inductance, 10 nH for each ohm of rs, is the conductor's internal
* inductance at low frequency; ls is the external inductance.
.subckt cable_section a b rs=1 ls=1n cs=1p
r0 a  m0 {rs}
r1 m0 m1 {1.30 * rs}
l1 m0 m1 {1.30 * rs / 1.885e8}
r2 m1 m2 {3.99 * rs}
l2 m1 m2 {3.99 * rs / 1.885e9}
r3 m2 m3 {14.84 * rs}
l3 m2 m3 {14.84 * rs / 1.885e10}
l4 m3 b  {ls}
c1 b  0  {cs}
.ends cable_section

.subckt cable_ten a b rs=1 ls=1n cs=1p
x1  a  n1 cable_section rs={rs} ls={ls} cs={cs}
x2  n1 n2 cable_section rs={rs} ls={ls} cs={cs}
x3  n2 n3 cable_section rs={rs} ls={ls} cs={cs}
x4  n3 n4 cable_section rs={rs} ls={ls} cs={cs}
x5  n4 n5 cable_section rs={rs} ls={ls} cs={cs}
x6  n5 n6 cable_section rs={rs} ls={ls} cs={cs}
x7  n6 n7 cable_section rs={rs} ls={ls} cs={cs}
x8  n7 n8 cable_section rs={rs} ls={ls} cs={cs}
x9  n8 n9 cable_section rs={rs} ls={ls} cs={cs}
x10 n9 b  cable_section rs={rs} ls={ls} cs={cs}
.ends cable_ten

.subckt cable_hundred a b rs=1 ls=1n cs=1p
x1  a  n1 cable_ten rs={rs} ls={ls} cs={cs}
x2  n1 n2 cable_ten rs={rs} ls={ls} cs={cs}
x3  n2 n3 cable_ten rs={rs} ls={ls} cs={cs}
x4  n3 n4 cable_ten rs={rs} ls={ls} cs={cs}
x5  n4 n5 cable_ten rs={rs} ls={ls} cs={cs}
x6  n5 n6 cable_ten rs={rs} ls={ls} cs={cs}
x7  n6 n7 cable_ten rs={rs} ls={ls} cs={cs}
x8  n7 n8 cable_ten rs={rs} ls={ls} cs={cs}
x9  n8 n9 cable_ten rs={rs} ls={ls} cs={cs}
x10 n9 b  cable_ten rs={rs} ls={ls} cs={cs}
.ends cable_hundred

* total DC resistance r, external inductance l and capacitance c; far end open
.subckt cable_lossy a r=20 l=1u c=300p
x1  a  n1 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x2  n1 n2 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x3  n2 n3 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x4  n3 n4 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x5  n4 n5 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x6  n5 n6 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x7  n6 n7 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x8  n7 n8 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x9  n8 n9 cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
x10 n9 far cable_hundred rs={r/1000} ls={l/1000} cs={c/1000}
.ends cable_lossy
