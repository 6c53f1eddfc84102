* HITS AFTER LOCK
* Control commands shared by the whole-circuit decks, included inside their .control
* sections. The deck parks its hit sources vstart and vstop 1 us late (td) and gives
* as .csparam the period, first_hit (the first hit as written, or the start of a
* window that must follow LOCKED), hit_lead (the least time from LOCKED to it),
* hits_span (from it to the end of the run) and run_end (the .tran span).
* The run stops when LOCKED rises and delays the hits by the whole number of periods
* that puts the first one at least hit_lead after it, so every hit keeps its phase
* against the reference. A run whose LOCKED never rises has no hits, and the deck's own
* figures fail.
stop when v(locked) > 0.8
run
let t_lock = time[length(time) - 1]
let delay = period * ceil((t_lock + hit_lead - first_hit) / period)
if delay < 0 or t_lock > run_end - 1n
  let delay = 0
end
let t_end = first_hit + delay + hits_span

* Resume only a stopped run, because resuming a finished one runs it again from the start.
* The stop condition on LOCKED is deleted first, or the run stops again at once.
if t_lock < run_end - 1n
  delete all
  alter @vstart[td] = delay
  alter @vstop[td] = delay
  stop when time > $&t_end
  resume
end
let delay_ns = delay * 1e9
echo "hit_delay_ns = $&delay_ns"
