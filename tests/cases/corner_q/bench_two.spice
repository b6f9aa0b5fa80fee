** bench
BIT ITREF GND I = 8.6u*(temper+273.15)/300.15*{tune} m=1
BIT ITREF GND I = 9u*(temper+273.15)/300.15*{tune} m=1
