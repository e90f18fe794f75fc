* small, extracted by Magic
Cw0 BIAS OUT 8.92721e-15
