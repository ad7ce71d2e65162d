CARRIER_HZ = 110e9

# state k leads state 0 by k x 90 degrees
STATES = (0, 1, 2, 3)
STATE_STEP_DEG = 90.0
