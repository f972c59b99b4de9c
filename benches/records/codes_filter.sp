* records: the whole filter's response on the block decks' grid, at bank codes fc_first to
* fc_last by fc_step (and fc_last) with the Q code at qc_trim, and at Q codes qc_first to qc_last
* by qc_step (and qc_last) with the bank code at fc_trim
* benches/records/ scripts put the corner's models, the cells and .csparam lines for the grid,
* fc_trim and qc_trim (the filter block's trim at this corner) and the two ranges in front

.include ../fixture.sp
vin src 0 dc 0 ac 1

.control
save v(outp) v(outn) v(inp) v(inn)
setplot const
let code = fc_first
while code lt fc_last + fc_step
  let fc = code
  if fc gt fc_last
    let fc = fc_last
  end
  alter vfcode dc = fc
  alter vqcode dc = qc_trim
  ac lin $&grid_points $&grid_start $&grid_stop
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  wrdata filter_fc_{$&fc}.txt h
  destroy all
  setplot const
  let code = code + fc_step
end
let code = qc_first
while code lt qc_last + qc_step
  let qc = code
  if qc gt qc_last
    let qc = qc_last
  end
  alter vfcode dc = fc_trim
  alter vqcode dc = qc
  ac lin $&grid_points $&grid_start $&grid_stop
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  wrdata filter_qc_{$&qc}.txt h
  destroy all
  setplot const
  let code = code + qc_step
end
.endc

.end
