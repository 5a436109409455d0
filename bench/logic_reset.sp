* The calibration logic's reset outputs as a constant table: mid-scale codes, rnd, strobe and cal_done
* low. It stands in for the co-simulated logic in decks that need an operating point or an .ac
* besides their transient, because the co-simulated logic runs once in a process. Such decks hold the
* clock low, so the real logic would only hold these outputs too.
.model cal_core d_genlut(table_values="111111111111111111111111111111110000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000111111111111111111111111111111110000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000")
