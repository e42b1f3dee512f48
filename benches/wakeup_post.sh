# wakeup settling: counts only while the sequencer keeps its windows
# BOOST must fall 64 cycles and READY rise 96 cycles after the first counted clock edge, so
# a stalled or early sequencer cannot pass as a fast wake-up.
python3 -m measure.windows "$SIGNOFF_DIR/windows.txt" --columns time 'v(clk)' 'v(xdut.boost)' 'v(ready)' \
  --expect 64 96 --tolerance 1 || exit 1

# VA within 2 mV of VB for good, VB back at VCM
python3 -m measure.settle "$SIGNOFF_DIR/wakeup.txt" --columns time 'v(out)' 'v(xdut.vb)' \
  --band 2e-3 --start 2e-6 --hold 20e-6 --scale 1e6 --name settle_us \
  --final-ref 'v(xdut.vb)' --final-band 15e-3 --final-target 0.35
