* corner of the run, read back from the supply and temperature signoff gives
* Sets the control variable corner to the name that benches/preset.inc uses, and stops with an
* error on any other supply and temperature. Include it ahead of the bench's own .control.
* A crossing run outside CI (benches/schematic_run.sh) sets corner itself, in .spiceinit, to the
* corner whose presets it borrows, and the lookup is skipped.
Vsense vsense 0 {vdd}
Rsense vsense 0 1k
Btsense tsense 0 V=temper
Rtsense tsense 0 1k

.control
if $?corner
  echo "corner: presets of $corner, set by the run"
end
if $?corner = 0
  op
  let vc = v(vsense)
  let tc = v(tsense)
  let found = 0
  if abs(vc - 1.2) < 1e-3
    if abs(tc - 27) < 0.1
      set corner = tt
      let found = 1
    end
  end
  if abs(vc - 1.08) < 1e-3
    if abs(tc + 40) < 0.1
      set corner = ss_cold
      let found = 1
    end
    if abs(tc - 105) < 0.1
      set corner = ss_hot
      let found = 1
    end
  end
  if abs(vc - 1.32) < 1e-3
    if abs(tc + 40) < 0.1
      set corner = ff_cold
      let found = 1
    end
    if abs(tc - 105) < 0.1
      set corner = ff_hot
      let found = 1
    end
  end
  if found = 0
    echo "corner: no settled amplitude for $&vc V and $&tc C, which is no corner of the specification"
    quit 1
  end
end
.endc
