# The generated word clock is defined on this buffer, so no repair may remove or resize it.
set_dont_touch [get_cells gearbox.word_clock_buffer.buffer]
