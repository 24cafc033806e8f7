"""umpassadder.views"""
