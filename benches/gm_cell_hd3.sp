gm_cell_hd3: worst HD3 over the eight trim codes, probing only the ports so that it runs on the extracted cell

.include hd3_fixture.inc

* CMFB reference on the input pins, as in the first integrator
xdut inp inn outp outn inp inn vbn vbt0 vbt1 vbt2 vdda 0 gm_cell
.end
