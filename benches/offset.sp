offset: grounded-input conversion, read as code plus end-of-conversion residue
.param vin=0
.include benches/conversion.inc
