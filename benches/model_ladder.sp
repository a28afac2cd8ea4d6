* ladder of the chain at $hz from $start dBm, into {$prefix}chain_{$label}_RUNG.dat
* Stage 1 falls where its gain to the collector node is 1 dB below $stage1_reference, and stage 2
* where the chain's is 1 dB further below stage 1's than in $chain_reference. The ladder climbs by
* $ladder_step dB until a stage falls, halves the bracket around that stage's fall down to
* $ladder_resolution dB, and climbs again until both have fallen, so that benches/model.py finds
* two close rungs around each stage's 1 dB point. It stops there, above $ladder_ceiling dBm, or after
* $ladder_rungs rungs. Where stage 1 saturates first, the wave into stage 2 stops growing before
* stage 2 falls, and benches/model.py then drives stage 2 from the collector node alone.
* Every record starts with destroy all, so the ladder keeps its state in variables, not vectors.
set watch_a = $hz
set watch_b = $hz
set level = $start
set top = $start
set stage1_low = $start
set stage2_low = $start
set stage1_high = 99
set stage2_high = 99
set rung = 1
repeat $ladder_rungs
  set record = "{$label}_{$rung}"
  .include benches/model_level.sp
  let drop = ($stage1_reference) - ($stage1_gain_a)
  if drop ge 1
    if $level lt $stage1_high
      set stage1_high = $level
    end
  else
    if $level gt $stage1_low
      set stage1_low = $level
    end
  end
  let drop = ($chain_reference) - ($stage1_reference) - ($chain_gain_a) + ($stage1_gain_a)
  if drop ge 1
    if $level lt $stage2_high
      set stage2_high = $level
    end
  else
    if $level gt $stage2_low
      set stage2_low = $level
    end
  end

  * next level
  let stage1_width = ($stage1_high) - ($stage1_low)
  let stage2_width = ($stage2_high) - ($stage2_low)
  if stage1_width gt $ladder_resolution and stage1_width lt 50
    let next = (($stage1_low) + ($stage1_high))/2
  else
    if stage2_width gt $ladder_resolution and stage2_width lt 50
      let next = (($stage2_low) + ($stage2_high))/2
    else
      let next = ($top) + $ladder_step
      if ($stage1_high eq 99 or $stage2_high eq 99) and next le $ladder_ceiling
        set top = "$&next"
      else
        break
      end
    end
  end
  set level = "$&next"
  let next = $rung + 1
  set rung = "$&next"
end
