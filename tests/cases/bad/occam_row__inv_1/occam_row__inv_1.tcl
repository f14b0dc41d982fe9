occam::row::frame 3
occam::rect li 40 200 80 300
occam::R no.such.rule
