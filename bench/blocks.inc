* ==============================================================================
* blocks.inc  start-up of the self-biased blocks from enable
* ==============================================================================

* Reads time, the vectors sb_ref, sb_casc and sb_ota of the current plot, and
* what startup.inc left: en_on, su_window, su_w, su_after, su_vcc_on and
* t_move. Each block's start-up ends where its output enters the 1 % band
* about its value in the settled window for good. It counts only if vcc was
* in range and the output outside the band when en rose, and the output
* stayed inside the band over the whole window without drifting out of it.

.control

let sb_at_en = (time ge $&en_on - 20n)*(time le $&en_on)
let sb_w_beg = vecmin(su_w*time + (1 - su_w)*1e3)
let sb_w_end = vecmax(su_w*time)
let sb_since = (sb_w_end - $&en_on)/(sb_w_end - sb_w_beg + 1e-15)
foreach blk ref casc ota
  * A missing output leaves the sentinel, which no settled value can be.
  let sb_sig = 0*time - 1e9
  let sb_sig = sb_{$blk}
  if (su_window eq 1) & (vecmin(sb_sig) gt -1e8)
    let sb_set   = mean(sb_sig*su_w)/mean(su_w)
    let sb_dev   = abs(sb_sig/sb_set - 1)
    let sb_off   = vecmin(sb_at_en*sb_dev + (1 - sb_at_en)*1e3)
    let sb_held  = vecmax(su_w*sb_dev)
    * The drift across the window, carried over the time since en, must
    * stay inside the band, so a slow tail is not taken for settled.
    let sb_first = vecmax((time ge sb_w_beg)*(time le sb_w_beg)*sb_sig)
    let sb_final = vecmax((time ge sb_w_end)*(time le sb_w_end)*sb_sig)
    let sb_drift = abs(sb_final - sb_first)/abs(sb_set)*sb_since
    let sb_band  = (sb_dev gt 0.01)*(time lt t_move - 100n)*su_after
    let sb_last  = vecmax(sb_band*time)
    let sb_in    = vecmin(time + (time le sb_last)*1e3)
    if (su_vcc_on eq 1) & (sb_off gt 0.01) & (sb_held le 0.01) & (sb_drift le 0.01) & (sb_last gt $&en_on)
      let sb_ns = (sb_in - $&en_on)*1e9
      echo "startup_{$blk}_ns = $&sb_ns"
    else
      echo "blocks: vcc was not in range or $blk not off when en rose, or $blk did not settle in the window"
    end
  else
    echo "blocks: no settled window at the reset code or no output of $blk, no start-up"
  end
end

.endc
