"""Hand analysis: the kit fit and the sizing scripts"""
