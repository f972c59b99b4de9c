* records: the pair block's admittance at each Q code from code_first to code_last; no noise
* and no DC sweep, which only the trimmed code needs
* benches/records/ scripts put the corner's models, the cells, .param qc_code, .csparam lines
* for the grid (the block decks') and for code_first and code_last, and the pair block's
* circuit (benches/blocks/pair.sp without its .control) in front

* the code bits' high level for the control section
.csparam code_high = {vdd}

.control
setplot const
let code = code_first
while code le code_last
  * the tail DAC's code drivers, vqc0..vqc6 of the block, at vss or vdd
  alter vqc0 dc = code_high*(code - 2*floor(code/2))
  alter vqc1 dc = code_high*(floor(code/2) - 2*floor(code/4))
  alter vqc2 dc = code_high*(floor(code/4) - 2*floor(code/8))
  alter vqc3 dc = code_high*(floor(code/8) - 2*floor(code/16))
  alter vqc4 dc = code_high*(floor(code/16) - 2*floor(code/32))
  alter vqc5 dc = code_high*(floor(code/32) - 2*floor(code/64))
  alter vqc6 dc = code_high*(floor(code/64) - 2*floor(code/128))
  ac lin $&grid_points $&grid_start $&grid_stop
  * as benches/blocks/pair.sp measures it
  let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
  wrdata pair_y_{$&code}.txt y
  destroy all
  setplot const
  let code = code + 1
end
.endc

.end
