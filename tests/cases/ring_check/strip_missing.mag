magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -300 -300 -12 -204
rect 276 -300 564 -204
rect -300 372 -12 468
rect -12 372 276 468
rect 276 372 564 468
rect -300 -204 -204 84
rect -300 84 -204 372
rect 468 -204 564 84
rect 468 84 564 372
<< psubdiffcont >>
rect -173 -269 -139 -235
rect 403 -269 437 -235
rect -173 403 -139 437
rect 115 403 149 437
rect 403 403 437 437
rect -269 -77 -235 -43
rect -269 211 -235 245
rect 499 -77 533 -43
rect 499 211 533 245
<< nmos >>
rect 40 0 70 100
<< ndiff >>
rect 0 0 40 100
rect 70 0 110 100
<< poly >>
rect 40 100 70 140
rect 40 -40 70 0
<< end >>
