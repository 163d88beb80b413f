* dac_unit: one DAC unit = one cap_cmim with its bottom-plate switches (hv devices, 3.3 V).
* Pins:
*   TOP   common top plate (cap_cmim first pin)
*   BOT   bottom plate (exposed for LVS and probing)
*   DN    gate of the switch BOT->VSS (high = bottom plate to VSS)
*   DP    gate of the switch BOT->VREF (low = bottom plate to VREF)
*   VREF  reference (also the pmos bulk: VREF is the highest potential)
*   VSS   ground (nmos bulk)
* Tie DN and DP to one control net for an inverter drive (control low: BOT = VREF).
* Sizes are parameters (names avoid ngspice functions such as ln) so the sizing (cells/dac/sizes.yaml) sets them; the defaults are
* the committed sizes (kept in step by `slab size dac`).
.subckt dac_unit TOP BOT DN DP VREF VSS cw=9.55u cl=9.55u nw=1.05u nl=0.45u pw=0.7u pl=0.4u
XC1 TOP BOT cap_cmim w={cw} l={cl}
XMN BOT DN VSS VSS sg13_hv_nmos w={nw} l={nl} ng=1 m=1
XMP BOT DP VREF VREF sg13_hv_pmos w={pw} l={pl} ng=1 m=1
.ends dac_unit
