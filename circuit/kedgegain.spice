* kedgegain: the IP's top. The core with every loop-break pair joined on one net (no element).
* Ports: VDD VSS | INP INN (signal from the TIA) | TIN TSEL (tester input and its select) |
*   G2 G1 G0 (gain code) | PD (1 = power down) | IBIAS (the bench pulls 1.0 uA out) | OUTP OUTN
*   (to the ADC, 2 pF each)
.subckt kedgegain VDD VSS INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN
Xcore VDD VSS INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN n3a n3a n3b n3b cga cga cgb cgb vrep vrep kedgegain_core
.ends kedgegain
