* bitcell_half: one half of the 8T dual-port cell: an inverter (in -> out) and the two
* access devices that join its output to port A's and port B's bitline of this side.
* Two of these, cross-coupled, make the bitcell; the SNM bench opens the loop between them.
* Sizes from scripts/cell_sizing.py (kit sweeps; figures for these sizes, one cell):
*   read SNM, both wordlines high, bitlines at VDD: 403 mV tt; 307 mV sf, 85 C, 1.62 V (limit 120)
*   read current of one port, both ports reading, bitline at the precharge level:
*     121 uA tt (1.10 V); 86 uA fs, -40 C, 1.62 V (0.80 V): 180 mV on 50 fF in 0.11 ns
*   standby, wordlines low, bitlines at VDD: 0.68 nA at ff, 85 C, 1.98 V (budget about 19 nA)
* Every L is 0.18 um: with a 0.15 um pull-up a cell leaks 3.8 nA at ff, 85 C (0.68 nA at 0.18),
* and 0.18 on the pull-down and access devices costs 5% of read current at fs (91 -> 86 uA).
* Junction areas: ad = as = W * 0.29 um, pd = ps = 2 (W + 0.29) um (single finger).
.subckt bitcell_half out in bla blb wla wlb vddar vss
* pull-down: fights the two access devices in parallel when both ports read; W 1.68 = 2.0 x their
* summed W at equal L (the sweep: 1.26 um gives 293 mV at sf, 1.68 um 307 mV, 2.0 um 311 mV;
* 2.0 x keeps room for local mismatch at little area)
XMPD out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pull-up: minimum W, so the write driver's access path wins against it at fs, -40 C (unit
* bench: write done 0.41 ns after the wordline); L 0.18 and not 0.30: 0.30 lowers the trip point
* and costs 17 mV of SNM at sf, while 0.18 already leaks under 1 nA a cell at ff, 85 C
XMPU out in vddar vddar sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access devices: minimum W (each adds its drain to a 50 fF bitline); L 0.18 for leakage from the
* precharged bitlines into the stored-0 node; the read current stays 5 x what the split needs
XMAA out wla bla vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAB out wlb blb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half
