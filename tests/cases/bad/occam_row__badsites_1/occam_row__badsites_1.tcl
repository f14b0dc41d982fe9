occam::row::frame 0
