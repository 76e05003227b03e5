# Ninta sequencer window drivers

# Drive eval and wl_en through sg13g2_buf_8, as the analog benches do. Both are the clock
# gated by logic, which neither repair_design nor the tree builder sizes, and the gate
# alone gave eval a 1.9 ns edge into its 150 fF at the slow corner. The buffers are kept
# from remove_buffers, which runs before timing-driven placement.
set block [ord::get_db_block]
foreach port {eval wl_en} {
  set before [llength [$block getInsts]]
  insert_buffer -net $port -buffer_cell sg13g2_buf_8 -buffer_name ${port}_driver
  set driver [[lindex [lmap iterm [[$block findNet $port] getITerms] {
    if {![$iterm isOutputSignal]} continue
    set iterm
  }] 0] getInst]
  if {[llength [$block getInsts]] != $before + 1 || [[$driver getMaster] getName] ne "sg13g2_buf_8"} {
    error "windows: no sg13g2_buf_8 was inserted on $port"
  }
  $driver setDoNotTouch 1
  puts "windows: [$driver getName] drives $port"
}
