* ==============================================================================
* capacitance.inc  Capacitance that an AC source drives
* ==============================================================================
* Included inside .control after an .ac run at the one frequency c_freq, with
* the driving source's name in c_source and its AC amplitude 1 V. A source
* that feeds a capacitor carries a current of -j w C, so a reversed source or
* any other sign is refused.

let c_farad = -1
if length(frequency) <> 1
  echo "ERROR: the run is not one frequency point, figures withheld"
  quit 1
end
if abs(real(frequency) - c_freq) > 1e-6 * c_freq
  echo "ERROR: the run is not at c_freq, figures withheld"
  quit 1
end
let c_farad = -imag(i($c_source)) / (2 * pi * c_freq)
if c_farad <= 0
  echo "ERROR: no capacitance on $c_source, figures withheld"
  quit 1
end
let c_pf = c_farad * 1e12
