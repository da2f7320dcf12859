* terminal voltages of every npn13G2 and sg13_lv device over the two-tone swing and in three static states
* The including bench leaves its two-tone transient as the current plot, saved from its settling time on, so the
* whole plot is the settled swing. Only device terminals are written, because the plot also holds about three
* thousand internal nodes of the compact models. benches/stress_figures.py reads the files.
.control
set stress_swing = $curplot
setplot new
set stress_scratch = $curplot

* flattened device list
* listing cuts the kit's .model lines at 4 kB and warns on stderr once for each of them. The device lines are
* short and come through whole.
listing e > stress_devices.txt

* terminal nodes, each once
* The control language splits quoted strings at blanks, so the blank after each line number's colon is read into a
* variable and used from there.
set stress_nodes = ( )
set stress_seen = start
fopen stress_handle stress_devices.txt
fread stress_line $stress_handle stress_length
while $stress_length >= 0
  strstr colon $stress_line :
  if $colon > 0
    let position = $colon + 1
    strslice stress_blank $stress_line $&position 1
    let terminals = 0
    strstr hit $stress_line .qnpn13g2$stress_blank
    if $hit > 0
      let terminals = 3
    end
    strstr hit $stress_line .nsg13_lv_nmos$stress_blank
    if $hit > 0
      let terminals = 4
    end
    strstr hit $stress_line .nsg13_lv_pmos$stress_blank
    if $hit > 0
      let terminals = 4
    end

    if terminals > 0
      let position = $colon + 2
      strslice stress_rest $stress_line $&position 100000
      strstr cut $stress_rest $stress_blank
      let position = $cut + 1
      strslice stress_rest $stress_rest $&position 100000
      let index = 0
      while index < terminals
        strstr cut $stress_rest $stress_blank
        strslice stress_node $stress_rest 0 $cut
        let position = $cut + 1
        strslice stress_rest $stress_rest $&position 100000
        strcmp ground $stress_node 0
        strstr known $stress_seen$stress_blank $stress_blank$stress_node$stress_blank
        if $ground <> 0
          if $known < 0
            set stress_nodes = ( $stress_nodes v($stress_node) )
            set stress_seen = $stress_seen$stress_blank$stress_node
          end
        end
        let index = index + 1
      end
    end
  end
  fread stress_line $stress_handle stress_length
end
fclose $stress_handle

* An empty list would make write save every vector of the plot, so nothing is written and the post script fails
* on the missing files.
if $#stress_nodes > 0

  * settled swing
  setplot $stress_swing
  write stress_swing.raw $stress_nodes
  setplot $stress_scratch

  * levels to restore
  set stress_code_lines = ( vnf3 vnf2 vnf1 vnf0 vgain3 vgain2 vgain1 vgain0 )
  set stress_code_lines = ( $stress_code_lines vtankone4 vtankone3 vtankone2 vtankone1 vtankone0 )
  set stress_code_lines = ( $stress_code_lines vtanktwo4 vtanktwo3 vtanktwo2 vtanktwo1 vtanktwo0 vcex1 vcex0 )
  let levels = vector(20)
  let index = 0
  foreach stress_source $stress_code_lines
    let levels[index] = @{$stress_source}[dc]
    let index = index + 1
  end
  let rail_level = @vbiasrail[dc]
  let iref_level = @iiref[dc]

  * iref absent, with the profile's codes
  alter iiref dc = 0
  op
  write stress_iref_absent.raw $stress_nodes
  destroy $curplot
  setplot $stress_scratch

  * vcc up before vbias, with iref absent and every code line at 0 because the logic rail is down
  foreach stress_source $stress_code_lines
    alter $stress_source dc = 0
  end
  alter vbiasrail dc = 0
  op
  write stress_vcc_first.raw $stress_nodes
  destroy $curplot
  setplot $stress_scratch

  * every code line at 0
  alter vbiasrail dc = $&rail_level
  alter iiref dc = $&iref_level
  op
  write stress_code_zero.raw $stress_nodes
  destroy $curplot
  setplot $stress_scratch

  * profile codes back
  let index = 0
  foreach stress_source $stress_code_lines
    let level = levels[index]
    alter $stress_source dc = $&level
    let index = index + 1
  end
  unset stress_code_lines stress_source
end

setplot $stress_swing
destroy $stress_scratch
unset stress_swing stress_scratch stress_nodes stress_seen stress_handle stress_line stress_length
unset stress_blank stress_rest stress_node colon hit cut ground known
.endc
