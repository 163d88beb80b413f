* dac15: the 15-unit DAC, one common top plate (thermometer units, selected by the DEM/DWA logic).
* Pins:
*   TOP        common top plate (to the comparator input and the sampling switch)
*   DB0..DB14  unit controls, active low: DBk low puts unit k's bottom plate on VREF,
*              DBk high puts it on VSS (each drives both switch gates of its unit)
*   VREF       reference, 3.3 V nominal (pmos bulk)
*   VSS        ground (nmos bulk)
* Bottom plates are the internal nets B0..B14. Unit sizes are parameters (defaults = cells/dac/sizes.yaml).
.include dac_unit.spice
.subckt dac15 TOP DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 VREF VSS cw=9.55u cl=9.55u nw=1.05u nl=0.45u pw=0.7u pl=0.4u
XU0 TOP B0 DB0 DB0 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU1 TOP B1 DB1 DB1 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU2 TOP B2 DB2 DB2 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU3 TOP B3 DB3 DB3 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU4 TOP B4 DB4 DB4 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU5 TOP B5 DB5 DB5 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU6 TOP B6 DB6 DB6 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU7 TOP B7 DB7 DB7 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU8 TOP B8 DB8 DB8 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU9 TOP B9 DB9 DB9 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU10 TOP B10 DB10 DB10 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU11 TOP B11 DB11 DB11 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU12 TOP B12 DB12 DB12 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU13 TOP B13 DB13 DB13 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
XU14 TOP B14 DB14 DB14 VREF VSS dac_unit cw={cw} cl={cl} nw={nw} nl={nl} pw={pw} pl={pl}
.ends dac15
