# Current comparator: rectifying current switch. The copy-minus-reference current at IN; Y swings a follower's Vgs either side of IN.
.cell comparator
.title Rectifying current switch: inverter I1 senses IN, followers MF1/MF2 return Y to IN, so IN stays near the inverter threshold.
.title OUT is high when current is drawn out of IN (the copy beats the reference); OUTB is its complement.
.pin AVDD inout
.pin AVSS inout
.pin IN inout
.pin OUT out
.pin OUTB out
MI1P Y IN AVDD AVDD pmos w=0.5u l=1u ; sensing inverter: long L keeps its standing current near 5 uA with IN at threshold
MI1N Y IN AVSS AVSS nmos w=0.3u l=1u ; sensing inverter, N side
MF1 AVDD Y IN AVSS nmos w=1u l=0.13u ; follower that sources IN when the copy wins
MF2 AVSS Y IN AVDD pmos w=2u l=0.13u ; follower that sinks IN when the reference wins
MI2P Z Y AVDD AVDD pmos w=1u l=0.13u ; restoring inverter
MI2N Z Y AVSS AVSS nmos w=0.5u l=0.13u ; restoring inverter
MI3P OUT Z AVDD AVDD pmos w=2u l=0.13u ; output driver
MI3N OUT Z AVSS AVSS nmos w=1u l=0.13u ; output driver
MI4P OUTB OUT AVDD AVDD pmos w=2u l=0.13u ; complement driver
MI4N OUTB OUT AVSS AVSS nmos w=1u l=0.13u ; complement driver
C1 OUT AVSS 5f ; wire load to the controller
C2 OUTB AVSS 5f ; wire load to the controller
