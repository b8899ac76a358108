#!/usr/bin/env python3
"""Write circuit/kg_cmrep.spice: the output common-mode replica, with its replica load.

The replica load R_rep is 4 R_L: four times the load unit count of circuit/gen_kg_degen.py, in the
same unit (imported from it), so that it tracks R_L over process and temperature. The rest of
the cell is hand-written below (HEAD before the load, TAIL after it).

    python3 circuit/gen_kg_cmrep.py            # writes circuit/kg_cmrep.spice
    python3 circuit/gen_kg_cmrep.py -o FILE    # or another file ('-' for stdout)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_kg_degen import MODEL, N_LOAD, UNIT_L, write_netlist  # noqa: E402  (the string's unit)

N_REP = 4 * N_LOAD

HEAD = """\
* kg_cmrep: output common-mode replica of kedgegain.
* OUT = VDD - R_L (I_Mc + I_cm). With currents fixed by IBIAS, OUT would follow VDD and the sheet
* resistance (0.72 V at fs_hot, 1.29 V at ff_hot in the func bench before
* this cell). Here I_cm is made so that OUT sits at VDD/2:
* a replica load R_rep = 4 R_L (864 string units) from VDD to node rep carries I_Mc/4 (one NMOS
* unit on vbn, the copy of Mc's current) and the replica sink Mrep; an amplifier drives Mrep's
* gate vrepo until rep = vmid = VDD/2. The I_cm sinks of kg_bias (four times Mrep, same units,
* same drains near VDD/2) share that gate, so R_L (I_Mc + I_cm) = VDD/2 on each output.
* Quarter scale: the replica costs ~1.2 uA (its first cut, at half scale, 2.3 uA).
* The loop is local (no output node in it); its break pair vrepo/vrep is brought out by the core.
* Power-down (PD = 1): the bias lines vbn, vbn2 and vrep are pulled to VSS in kg_bias, which
*   turns off the replica's sinks and the amplifier's tail; XSm opens the vmid divider and XSv
*   pulls vmid to VSS, and XSd pulls the mirror's diode dm1 to VDD, so that the mirror output
*   Pa2 is off at once. Without XSd, dm1 and the tail node only drifted up through Pa1 and Na1,
*   and for a millisecond Pa2 fed 0.2-1 uA into vrep against kg_bias's clamp; without XSv,
*   ~20 nA still ran from dm1 through Na1, the tail node and Na2 (gate vmid) into the clamped
*   vrepo (pd bench at sf_cold).
* Ports: VDD VSS | PD (1 = power down) | vbn (NMOS 2/8 unit gate) | vbn2 (amplifier tail and
*   replica cascode gate) | vrepo (amplifier output) | vrep (Mrep gate, the I_cm gate line)
.subckt kg_cmrep VDD VSS PD vbn vbn2 vrepo vrep
* vmid = VDD/2: two identical pfet_01v8_lvt diodes 0.42/20 in series, each in its own n-well tied
*   to its source (no body effect), so each takes half of VDD; they carry about 0.09 uA at tt
*   (gm/ID ~ 5, strong inversion), and the amplifier's gate draws nothing. V_T mismatch moves vmid
*   by half the difference.
* XSm: pfet_01v8 2/0.5 at the divider's top, gate PD: on in normal use (V_SG = VDD, ~5 kOhm, so
*   ~0.5 mV of the divider's 0.09 uA drop and vmid ~0.25 mV low), off in power-down, where the
*   divider would otherwise draw its 0.09 uA or more.
XSm vtop PD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pdb = not PD for XSd: a near-minimum inverter of the cell's own, the PMOS at L = 0.35 for its
*   off leakage (as in kg_dec); its load is one 0.42/1 gate.
XMPpd pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpd pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPm1 vmid vmid vtop vtop sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPm2 VSS VSS vmid vmid sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XSv: nfet_01v8 0.42/1 from vmid to VSS, gate PD: off in normal use (pA beside the divider's
*   0.09 uA), holds the amplifier's input Na2 off in power-down.
XSv vmid PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
"""

TAIL = """\
* I_Mc/4: one NMOS 1.93/8 on vbn (~0.48 uA), the replica of Mc's current at quarter scale, under
*   an nfet_01v8_lvt 4/1 cascode on vbn2, so its V_DS (~0.42 V) is nearer the vbn diode's
*   (~0.66 V) than rep (0.9 V) would be; uncascoded the units ran 5 % high and lifted OUT by 20 mV.
*   Each volt of error here lands on OUT as R_L (4 I_Mc/4 - I_Mc). Mc runs ~3.5 % under four
*   vbn units (k times Mg, which carries I_f and the string's small DC current, I1 - M1's): a
*   whole 2/8 unit put OUT 13 mV (ff_hot) to 25 mV (sf_cold) above VDD/2, over the output
*   common-mode row's 1.0 V at ff_hot (func bench, extracted core); 1.93/8 puts it 1 to 9 mV
*   above (operating points at the five corners and ff -10 C).
XNmc1 qm vbn VSS VSS sky130_fd_pr__nfet_01v8 W=1.93 L=8 nf=1 ad=0.56 as=0.56 pd=4.44 ps=4.44
XNmcc1 rep vbn2 qm VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mrep: one unit of the I_cm sinks' unit (nfet_01v8 4/8 over 320 kOhm), drain at rep = VDD/2
*   as the I_cm units' are at OUT, so the 4:1 copy holds.
XNr1 rep vrep sr1 VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRr1 sr1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=320
* Amplifier: nfet_01v8_lvt pair 4/4 (inputs near VDD/2, 0.125 uA each, weak inversion), PMOS
*   unit mirror load, tail two 0.7/20 in series on vbn2 (0.25 uA, kg_bias's vbn2 diode stack). rep on the gate whose drain is
*   the mirror's diode: rep above vmid raises vrepo, Mrep pulls harder, rep falls.
XNa1 dm1 rep ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNa2 vrepo vmid ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPa1 dm1 dm1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPa2 vrepo dm1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XSd: pfet_01v8 0.42/1 from VDD to dm1, gate pdb: on in power-down only (off, pA beside the
*   mirror's 0.125 uA).
XSd dm1 pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNta ta vbn2 nt VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNtb nt vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* Cr: MIM 30 x 30 um (about 1.9 pF) on vrep beside the nine sink gates: the dominant pole of the
*   replica loop, well below the rep node's (R_rep with its junctions).
XCr vrep VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* estimated wire loads
Cw_rep rep VSS 10f
Cw_vmid vmid VSS 5f
Cw_vtop vtop VSS 2f
Cw_pdb pdb VSS 2f
Cw_vrep vrep VSS 30f
Cw_dm1 dm1 VSS 3f
Cw_ta ta VSS 3f
.ends kg_cmrep
"""


def netlist():
    out = ["* Generated by circuit/gen_kg_cmrep.py; edit the script, not this file.", HEAD.rstrip("\n")]
    out.append(f"* R_rep: {N_REP} units of the string's unit (4 R_L), so the replica tracks R_L over "
               "process and temperature.")
    names = ["VDD"] + [f"nr{i:03d}" for i in range(1, N_REP)] + ["rep"]
    for i in range(1, N_REP + 1):
        out.append(f"XRR{i:03d} {names[i - 1]} {names[i]} VSS {MODEL} l={UNIT_L}")
    out.append(TAIL.rstrip("\n"))
    return "\n".join(out) + "\n"


def main():
    write_netlist(netlist(), __doc__, Path(__file__).with_name("kg_cmrep.spice"))


if __name__ == "__main__":
    main()
