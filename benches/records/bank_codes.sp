* records: the bank block's admittance at each bank code from code_first to code_last
* benches/records/ scripts put the corner's models, the cells, .param fc_code, .csparam lines
* for the grid (the block decks') and for code_first and code_last, and the bank block's
* circuit (benches/blocks/bank.sp without its .control) in front

* the code bits' high level for the control section
.csparam code_high = {vdd}

.control
setplot const
let code = code_first
while code le code_last
  * the bank's code drivers, vfc0..vfc4 of the block, at vss or vdd
  alter vfc0 dc = code_high*(code - 2*floor(code/2))
  alter vfc1 dc = code_high*(floor(code/2) - 2*floor(code/4))
  alter vfc2 dc = code_high*(floor(code/4) - 2*floor(code/8))
  alter vfc3 dc = code_high*(floor(code/8) - 2*floor(code/16))
  alter vfc4 dc = code_high*(floor(code/16) - 2*floor(code/32))
  ac lin $&grid_points $&grid_start $&grid_stop
  * as benches/blocks/bank.sp measures it
  let y = (i(vap) - i(van))/2/(v(tp) - v(tn))
  wrdata bank_y_{$&code}.txt y
  destroy all
  setplot const
  let code = code + 1
end
.endc

.end
