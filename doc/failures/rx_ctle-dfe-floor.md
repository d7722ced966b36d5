# rx_ctle floor too high for the DFE setting

The setting in which both DFE taps carry data needs a first post-cursor of at least 20 mV at the summer output at ss. With a fixed 40 fF across the degeneration resistor and bank steps of 65, 130 and 260 fF, the weakest code still gave about 4 dB of peaking, and the link model at ss gave a first post-cursor of 15.7 mV at the pulse peak of code 0 (18 mV at the best phase, 0.1 UI early).
The fixed capacitor was there to set a floor for the trained codes, which never use code 0.

We removed the fixed capacitor and widened the bank to 70, 140 and 280 fF, with 52, 104 and 208 fin switches, so the strongest code keeps its old reach (490 fF against 495 fF).
On the link model at ss (`python3 -m model.link --corner ss` on the 1x view, with the rest of the lane unchanged), code 0 now leaves a first post-cursor of 26.2 mV at its best phase (main cursor 54 mV), and the model takes h1 code 7 and h2 code 3 there.
The trained codes moved from 3, 2 and 6 to 4, 3 and 7 at tt, ss and ff, and the margin at 1e-12 from 0.729, 0.722 and 0.729 UI to 0.730, 0.721 and 0.728 UI. With 15 fF left in place of 40 fF, code 0 gave 22.5 mV, too close to the limit.
