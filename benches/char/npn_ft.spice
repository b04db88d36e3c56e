* ------------------------------------------------------------------------------
* npn_ft.spice  Transit frequency of npn13G2 against collector current
* ------------------------------------------------------------------------------
* The models, temperature and .param vce are supplied by scripts/char_npn.py.

vce  c  0  {vce}
vbe  b  0  0.80  ac 1
xq   c  b  0  0  npn13G2  Nx=1

* ==============================================================================
* Sweep
* ==============================================================================
* fT is |h21| times the test frequency, which stays well below fT so that
* h21 falls at 20 dB a decade there.

.control
let base = 0.80
while base < 1.005
  alter vbe dc = $&base
  op
  let collector = -i(vce)
  echo "bias $&base $&collector"
  ac lin 1 10e9 10e9
  let transit = abs(i(vce) / i(vbe)) * 10e9
  echo "transit $&base $&transit"
  let base = base + 0.005
end
.endc
.end
