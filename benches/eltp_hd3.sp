eltp_hd3: worst HD3 of the plain ELTP over the eight trim codes, probing only the ports so that it runs on the extracted cell

.include hd3_fixture.inc

xdut inp inn outp outn vbn vbt0 vbt1 vbt2 vdda 0 eltp
.end
