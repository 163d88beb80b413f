* ls_down: level shifter, 3.3 V in -> 1.2 V logic out, inverting (lab 6 reference).
* Pins:
*   IN    analog-domain input (0 / VDDH, e.g. a comparator output)
*   OUTB  complement of IN at VDDL level
*   VDDL  logic supply (1.2 V), VSS ground
* An hv inverter supplied from VDDL: the hv gate oxide takes the 3.3 V input, the output never
* exceeds VDDL, so lv gates can read it. The input must swing fully (the pmos turns on below
* VDDL - |Vth|).
.subckt ls_down IN OUTB VDDL VSS
XMP OUTB IN VDDL VDDL sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMN OUTB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ls_down
