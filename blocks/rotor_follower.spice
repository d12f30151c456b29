* rotor_follower: rotor_ota as a unity-gain buffer
.include rotor_ota.spice

.subckt rotor_follower VDD VSS EN INP OUT
Xota VDD VSS EN INP OUT OUT rotor_ota
.ends rotor_follower
