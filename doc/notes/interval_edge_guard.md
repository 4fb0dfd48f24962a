# Settled window ending on a moving current

dac_post.py ended each code interval where the first switch enable crossed half the supply. The sequencer's output buffers and the switch drivers start to move before that point, so iout was already leaving its band in the last sample, and the wake-up figure failed with "iout is outside the band".

Each interval now ends 50 ns before its first edge, well before the switches respond.
