# ==============================================================================================
# comparator.cir -- current comparator: rectifying current switch
# ==============================================================================================
# Device list (tools/spice2sch.py draws xschem/comparator.sch from it). Closing figures: the design
# notes, with the block decks of benches/blocks/ that make them (make blocks).
.cell comparator
.title Rectifying current switch: inverter I1 senses IN, followers MF1/MF2 return Y to IN, so IN stays near the inverter threshold.
.title OUT is high when current is drawn out of IN (the copy beats the reference); OUTB is its complement.
.pin AVDD inout
.pin AVSS inout
.pin IN inout
.pin OUT out
.pin OUTB out
MI1P Y IN AVDD AVDD pmos w=0.4u l=0.4u ; sensing inverter: small gate area (IN's charge sets the decision time), standing current about 3 uA at tt
MI1N Y IN AVSS AVSS nmos w=0.22u l=0.4u ; sensing inverter, N side: threshold between the two followers' clamp levels
MF1 AVDD Y IN AVSS nmos w=1u l=0.13u ; follower that sources IN when the copy wins; small, as its Cgs is a Miller capacitance across I1
MF2 AVSS Y IN IN pmos w=2u l=0.13u ; follower that sinks IN when the reference wins; body at IN (own well) lowers its Vsg at ss_cold
MI2P Z Y AVDD AVDD pmos w=1u l=0.13u ; restoring inverter
MI2N Z Y AVSS AVSS nmos w=0.5u l=0.13u ; restoring inverter
MI3P OUT Z AVDD AVDD pmos w=2u l=0.13u ; output driver
MI3N OUT Z AVSS AVSS nmos w=1u l=0.13u ; output driver
MI4P OUTB OUT AVDD AVDD pmos w=2u l=0.13u ; complement driver
MI4N OUTB OUT AVSS AVSS nmos w=1u l=0.13u ; complement driver
C1 OUT AVSS 5f ; wire load to the controller
C2 OUTB AVSS 5f ; wire load to the controller
