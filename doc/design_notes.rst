Design notes
============

Each note records a design failure met while the first cut was built, with its cause and its fix.
Figures come from schematic simulations in ngspice with the kit's models.

Power domain
------------

Wide single-finger PMOS
   A 48 um single-finger PMOS in the header gave 2.3 uA/um at ss instead of about 33 uA/um,
   because the sg13_lv PMOS model loses most of its current on single fingers wider than about
   15 um. Every wide PMOS now uses fingers of 10 um or less.

Schmitt trigger at 0.8 V
   A Schmitt receiver on the ready delay had its upper threshold at 94 % of VDD at ss, because
   Vtn plus Vtp exceeds VDD when cold, and READY took 31 ns. It was replaced by a plain inverter.

Ready delay spread
   A rising RC delay on a MIM spread by 2.2 times between ss and ff, since the rppd and the MIM are
   both slow at ss and a near-threshold receiver switches only close to the far rail. A falling RC
   on a PMOS gate capacitor fixed it, because that capacitor stays depleted over most of the swing
   at 0.8 V and cold. READY now follows PD release by 5.7 to 11.0 ns over the corners.

Loaded PD latch node
   Driving the ready delay straight from the PD latch node slowed the VDDP rise to 3.8 ns at ss.
   The latch input stage was enlarged to 0.6/0.3 um and the delay pull-up reduced to 1 um.

Slow READY fall on entry
   READY waited 5 to 7 ns at ss for the delay node to recharge before falling. A NAND with the
   latched PD now forces the READY latch input low at once.

Rail collapsing during an admitted access
   A PD caught late in the low phase could collapse VDDP during an access that READY had already
   admitted. PDL is now gated with READYB, so the header opens only once READY is low.
