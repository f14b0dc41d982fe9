occam::row::frame 2
