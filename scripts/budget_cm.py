#!/usr/bin/env python3
"""Input common-mode budget of the sense amplifier at each corner, from the gm/ID tables.

    VCM,min = Vt,lvt + Vov,pair + Vdsat,tail + ISS R_sw (pair at ISS/2, tail at ISS)
    VCM,max = VDD - |Vtp,load| - Vov,load + Vt,lvt      (the load's VSG at ISS/2)

with the tables' Vt (the model's vth at |VDS| 0.4 V, no body bias: the pair's source sits
0.3 to 0.45 V above its body, which raises Vt,lvt by tens of mV; sa_icmr measures that). The
same VCM,max with a regular-Vt pfet_01v8 load at the same size shows R1 of the design review.
Sizes come from cells/sense_amp.spice. ISS R_sw is the drop across the tail's series switch on
SAE (nfet_01v8 4/0.15 at VGS near VDD): SWITCH_DROP, the largest that sa_icmr prints
(switch_drop_mv, 4.4 to 5.5 mV over the five corners at VCM,min).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402
from budget_offset import ISS, device  # noqa: E402

SWITCH_DROP = 5.5e-3   # V, ISS R_sw from sa_icmr's switch_drop_mv (largest corner, sf)


def main():
    pm, pw, pl = device("XMIP")
    lm, lw, ll = device("XMLD")
    tm, tw, tl = device("XMT")
    print(f"pair {pm} {pw}/{pl}, load {lm} {lw}/{ll}, tail {tm} {tw}/{tl}, ISS {ISS * 1e6:.0f} uA")
    print("corner  VDD   Vt,lvt Vov,pair Vdsat,tail VCM,min | |Vtp| Vov,load VCM,max | window | VCM,max regular-Vt load")
    worst = None
    for c in ["tt", "ss", "ff", "sf", "fs"]:
        vdd = gmid.CORNERS[c][1]
        pair = gmid.at_id(gmid.table(pm, pl, c), ISS / 2 / pw)
        tail = gmid.at_id(gmid.table(tm, tl, c), ISS / tw)
        load = gmid.at_id(gmid.table(lm, ll, c), ISS / 2 / lw)
        reg = gmid.at_id(gmid.table("pfet_01v8", 1.0 if ll <= 1.0 else 2.0, c), ISS / 2 / lw)
        vmin = pair["vth"] + pair["vov"] + tail["vdsat"] + SWITCH_DROP
        vmax = vdd - load["vth"] - load["vov"] + pair["vth"]
        vmax_reg = vdd - reg["vth"] - reg["vov"] + pair["vth"]
        print(f"{c:6s} {vdd:5.2f} {pair['vth']:6.3f} {pair['vov']:8.3f} {tail['vdsat']:10.3f} {vmin:7.3f} |"
              f" {load['vth']:5.3f} {load['vov']:8.3f} {vmax:7.3f} | {vmax - vmin:6.3f} | {vmax_reg:6.3f}")
        if worst is None or vmax - vmin < worst[1]:
            worst = (c, vmax - vmin)
    print(f"narrowest window: {worst[0]}, {worst[1] * 1e3:.0f} mV (before the bitline's own run is placed in it)")


if __name__ == "__main__":
    main()
