* samp_switch: sampling switch of the quantizer top plate, hv transmission gate (lab 6 reference).
* Pins:
*   A, B  the two switch terminals (input, top plate); rail-to-rail 0 .. VDDH
*   S     3.3 V control, high = closed; SB its complement (from ls_up OUT / OUTB)
*   VDDH  pmos bulk, VSS nmos bulk
* Small devices: the top plate holds about 16 unit caps (0.3 pF), so a few kohm settles in the
* 167 ns sample window many times over; small gates keep charge injection low, and the equal
* and opposite nmos/pmos injection cancels in part.
.subckt samp_switch A B S SB VDDH VSS
XMN A S B VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP A SB B VDDH sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends samp_switch
