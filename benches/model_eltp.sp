eltp for the model: DC transfer and output noise at the trim code
.param code=4
.include model_block.inc
xdut inp inn outp outn vbn vbt0 vbt1 vbt2 vdda 0 eltp
.end
