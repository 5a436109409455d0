signoff sim bench/mismatch.toml offset_running --corner tt --samples 4 -j 2 --out build/mismatch_work/offset_running/tt
