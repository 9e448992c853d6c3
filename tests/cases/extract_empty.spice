* kartank_core, extracted by Magic
.subckt kartank_core outp outn ctap en ibias vdd vss
.ends kartank_core
