"""umpassadder.sim"""
