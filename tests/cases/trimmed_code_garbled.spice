* A trimmed-code line whose fast-corner code is missing
.param trimmed_code={vdd < 1.14 ? 12 : (vdd > 1.26 ? : 19)}
