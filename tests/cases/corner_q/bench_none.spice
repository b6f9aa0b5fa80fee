** bench
VIT ITUNE ITREF 0
