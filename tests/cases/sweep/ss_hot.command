signoff sim bench/mismatch.toml offset_running --corner ss_hot --samples 4 -j 2 --out build/mismatch_work/offset_running/ss_hot
