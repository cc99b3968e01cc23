# Model of the channel and its s-curve
