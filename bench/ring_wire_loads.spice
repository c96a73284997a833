* ============================================================================
* ring_wire_loads.spice    Estimated wire loads of the ring before layout
* ============================================================================
*
* The ring bench adds these lines inside the ring's schematic subcircuit to
* compare the extracted ring with the schematic that the frequency plan was
* first set on. They are the loads that the schematic carried before the ring
* was drawn: three stages in a row beside a 25 x 25 um bank.

* a and b routed 40 um across the bank
XWbp      bp      vss  cparasitic C=4f
XWap      ap      vss  cparasitic C=4f
XWbn      bn      vss  cparasitic C=4f
XWan      an      vss  cparasitic C=4f

* out routed 60 um, loop return to stage 0 and the pins
XWoutp    outp    vss  cparasitic C=6f
XWoutn    outn    vss  cparasitic C=6f

* tail routed 60 um over the three stages
XWtail    tail    vss  cparasitic C=6f

* band lines routed 30 um to four switches
XWband4   band[4] vss  cparasitic C=3f
XWband3   band[3] vss  cparasitic C=3f
XWband2   band[2] vss  cparasitic C=3f
XWband1   band[1] vss  cparasitic C=3f
XWband0   band[0] vss  cparasitic C=3f

* switch nodes of bits 3 and 4; lower bits sit on their switch
XWsp3_1   sp3[1]  vss  cparasitic C=0.5f
XWsp3_0   sp3[0]  vss  cparasitic C=0.5f
XWsn3_1   sn3[1]  vss  cparasitic C=0.5f
XWsn3_0   sn3[0]  vss  cparasitic C=0.5f
XWsp4_1   sp4[1]  vss  cparasitic C=0.8f
XWsp4_0   sp4[0]  vss  cparasitic C=0.8f
XWsn4_1   sn4[1]  vss  cparasitic C=0.8f
XWsn4_0   sn4[0]  vss  cparasitic C=0.8f
