* snm: read static noise margin of the bit cell, both wordlines high (row read_snm, figure rsnm_mv)
*
* Two bitcell_half with the loop opened. Both wordlines at VDD and all four bitlines held at VDD
* by a stiff source: above the NMOS precharge level (VDD - Vtn), so the read disturb is larger
* than in use and the figure is conservative. The stored-0 node is pulled up by two access
* devices in parallel against one pull-down.
*
* Method: Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells",
* IEEE JSSC 22(5), 1987: the butterfly is drawn in axes rotated by 45 degrees,
* u = (x - y)/sqrt2, v = (x + y)/sqrt2, with x the input of half 1 (= output of half 2) and y the
* output of half 1 (= input of half 2). For each u the behavioural sources below (bench only, not
* in any block) solve for the point of each transfer curve on the line of constant u:
*   curve 1, y = f1(x):  v1 = u + sqrt2 * f1((u + v1)/sqrt2)
*   curve 2, x = f2(y):  v2 = sqrt2 * f2((v2 - u)/sqrt2) - u
* Each equation has one root (f1, f2 fall), so the DC sweep of u finds it. The diagonal of the
* largest square in a lobe is max|v1 - v2| over that lobe, its side that over sqrt2; the SNM is the
* smaller lobe's side. A lobe that has vanished gives a figure near zero or below.

.param vsup = {vdd}
.param rt2 = 1.41421356

vdd  vdd  0 {vsup}
vss  vss  0 0

* half 1: input x = (u + v1)/sqrt2, output y1 = f1(x)
X1 y1 x1 bl1a bl1b vdd vdd vdd vss bitcell_half
* half 2: input y = (v2 - u)/sqrt2, output x2 = f2(y)
X2 x2 y2 bl2a bl2b vdd vdd vdd vss bitcell_half

* the four bitlines held at VDD (stiff)
vbl1a bl1a 0 {vsup}
vbl1b bl1b 0 {vsup}
vbl2a bl2a 0 {vsup}
vbl2b bl2b 0 {vsup}

* rotated-axis solver (bench only)
vu  u  0 0
bv1 v1 0 v = v(u) + {rt2}*v(y1)
bx1 x1 0 v = (v(u) + v(v1))/{rt2}
bv2 v2 0 v = {rt2}*v(x2) - v(u)
by2 y2 0 v = (v(v2) - v(u))/{rt2}

.control
set num_threads=1
* u spans the butterfly: -VDD/sqrt2 .. +VDD/sqrt2, 1 mV steps in u
let umax = @vdd[dc] / 1.41421356
let umin = -umax
dc vu $&umin $&umax 0.001
let d = v(v1) - v(v2)
* the lobes lie inside the square [0, VDD]^2: past a stable point (with the read disturb it sits at
* x = VDD, y = V0 > 0) the sweep reaches inputs outside the rails, and there the gap belongs to
* no lobe; such points are set to -1 V so that they never give a lobe's maximum
let vs = @vdd[dc]
let inb = (v(x1) ge -1u) * (v(x1) le vs + 1u) * (v(y2) ge -1u) * (v(y2) le vs + 1u)
let out = 1 - inb
let da = d * inb - out
let db = -d * inb - out
* one lobe has v1 > v2, the other v2 > v1; a vanished lobe leaves at most about 0
let lobe_hi = 1000 * maximum(da) / 1.41421356
let lobe_lo = 1000 * maximum(db) / 1.41421356
let snm = lobe_hi
if lobe_lo < lobe_hi
  let snm = lobe_lo
end
echo "lobe_a_mv = $&lobe_hi"
echo "lobe_b_mv = $&lobe_lo"
echo "rsnm_mv = $&snm"
.endc
.end
