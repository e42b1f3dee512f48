# wakeup settling: VA within 2 mV of VB for good, VB back at VCM
python3 -m measure.settle "$SIGNOFF_DIR/wakeup.txt" --columns time 'v(out)' 'v(xdut.vb)' \
  --band 2e-3 --start 10e-6 --hold 20e-6 --scale 1e6 --name settle_us \
  --final-ref 'v(xdut.vb)' --final-band 15e-3 --final-target 0.35
