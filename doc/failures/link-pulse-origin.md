# Data phase 25 ps early on the first lane

The first transistor lane sampled 0.41 UI before the summer-eye centre, at the edge of a 0.83 UI eye, although the clock edge sat where the link model put it.
The model read the pad pulse file from its first row, which the channel writes 100 ps before the bit starts, so every time it gave was 100 ps late and the code chosen from it landed 25 ps early modulo one UI.
The reader now keeps the file's time origin, and a test reads the same pulse starting at 0 and at -100 ps. With the origin kept, the model's eye centre and the lane's agree within 1 ps at tt.
