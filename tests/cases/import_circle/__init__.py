# Circle case
