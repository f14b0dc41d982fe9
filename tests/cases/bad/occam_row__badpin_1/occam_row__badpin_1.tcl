occam::row::frame 3
occam::rect li 40 200 80 300
occam::pin Z li 40 200 80 300
