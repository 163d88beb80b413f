* ls_up: level shifter, 1.2 V logic in -> 3.3 V out, both polarities (lab 6 reference).
* Pins:
*   IN    logic input (0 / VDDL)
*   OUT   VDDH-level copy of IN
*   OUTB  VDDH-level complement of IN
*   VDDL  logic supply (1.2 V), VDDH analog supply (3.3 V), VSS ground
* Structure: an lv inverter makes INB at VDDL; two hv nmos pull-downs (gates IN / INB, only
* 1.2 V of drive) flip a cross-coupled hv pmos pair, kept long and narrow so the nmos win at
* the slow corner (1.08 V, 125 C); hv inverters buffer both sides.
.subckt ls_up IN OUT OUTB VDDL VDDH VSS
XMLP INB IN VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMLN INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN1 NA IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMN2 NB INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMP1 NA NB VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMP2 NB NA VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
* OUT = not NA (NA low when IN high); OUTB = not NB
XBP1 OUT NA VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XBN1 OUT NA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XBP2 OUTB NB VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XBN2 OUTB NB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends ls_up
