* ============================================================================
* stress.inc  device nets saved for stress.py
* ============================================================================
* stress.py lists the nets of every device of the deck as simulated, so the
* deck's transient can write them to stress.raw, which stress.py reads back
* as the bench's post script. Include this file ahead of the deck's own
* control block, because the source command forgets the saves made before
* it. A deck that sets stress_currents first saves the junction currents too.
.control
if $?stress_currents
  shell python3 $ROOT/benches/stress.py saves run.sp --currents
else
  shell python3 $ROOT/benches/stress.py saves run.sp
end
source stress_saves.ngs
save $stress_saves_1
save $stress_saves_2
save $stress_saves_3
save $stress_saves_4
save $stress_saves_5
save $stress_saves_6
save $stress_saves_7
save $stress_saves_8
.endc
