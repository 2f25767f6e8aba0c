* Stand-in for fc_ota cut short inside its subcircuit

.subckt fc_ota VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore OUTP OUTN VOCM VSS relax_core
choldp OUTP VSS
