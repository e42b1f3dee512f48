# restore settling: counts only while the sequencer keeps its restore windows
# BOOST must last 32 cycles and READY come back 64 cycles after the restore starts.
python3 -m measure.windows "$SIGNOFF_DIR/windows.txt" --columns time 'v(clk)' 'v(xdut.boost)' 'v(ready)' \
  --expect 32 64 --tolerance 1 || exit 1

# VA within 2 mV of VB for good after the step, VB back at VCM
python3 -m measure.settle "$SIGNOFF_DIR/restore.txt" --columns time 'v(out)' 'v(xdut.vb)' \
  --band 2e-3 --start 2.2e-6 --hold 20e-6 --scale 1e6 --name settle_us \
  --final-ref 'v(xdut.vb)' --final-band 15e-3 --final-target 0.35
