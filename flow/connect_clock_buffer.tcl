# global_connect passes over a dont_touch instance, so the word clock buffer is released for the
# supply connections and held again.
set buffer [get_cells gearbox.word_clock_buffer.buffer]
unset_dont_touch $buffer
global_connect
set_dont_touch $buffer
