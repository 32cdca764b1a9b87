* Test case
* schedule start_ns=0 period_ns=250 bits=10 inputs_ua=20.30 calibration_words=0
