* Stand-in for fc_ota: both outputs held at VOCM whatever the input
.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
boutp OUTP VOCM V = 0
boutn OUTN VOCM V = 0
.ends fc_ota
