* cadmus-split frequency plan (Architecture, Frequency plan); band and fpos come from each row's at
* band and fpos each get a plain param before use, because signoff reads only the first word of an expression
.param high={band}
.param position={fpos}
.param f_low_centre=440e6 f_low_half=40e6 f_high_centre=910e6 f_high_half=50e6
.param f_if=20e6
.param f0={high > 0.5 ? f_high_centre + f_high_half*position : f_low_centre + f_low_half*position}
.param fm={f0 - f_if}
.param fclk={2*fm}
.param fedge_lo={high > 0.5 ? f_high_centre - f_high_half : f_low_centre - f_low_half}
.param fedge_hi={high > 0.5 ? f_high_centre + f_high_half : f_low_centre + f_low_half}
* TX sits one 10 MHz bin above f0 + fM, 10 MHz past the TX band at the upper edge. Below f0 + fM its
* leak at RX would sit at 10 MHz, whose second harmonic lands on the IF bin.
.param tx_offset=10e6
