"""kusk-duplex: the lane's bench scripts and measurements."""
