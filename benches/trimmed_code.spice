* The code that trims the drawn ring at each supply, where convert's trim search starts:
* 15 at 1.08 V (ss), 10 at 1.32 V (ff) and 18 at 1.2 V (tt), from the DAC's levels and
* alpha against a forced vbias on the extracted ring. A deck cannot see the corner's name,
* so it picks the code from the supply. The Python benches read this line too
* (tdc_measure.trimmed_code), so it keeps this one form.
.param trimmed_code={vdd < 1.14 ? 15 : (vdd > 1.26 ? 10 : 18)}
