conversion: one DC conversion of the whole converter at the input vin
.param vin=0.45
.include benches/conversion.inc
