supply: mean supply current over one conversion
.param vin=0.45
.include benches/conversion.inc
